# ----------------------------------------------------------------------------
# fo4.tcl : delays of u1 in the fo4 nets
# ----------------------------------------------------------------------------

# inputs
set liberty  $::env(LIBERTY)
set netlists $::env(NETLISTS)
set cases    $::env(CASES)
set load     $::env(OUTPUT_LOAD)
set report   $::env(REPORT)

read_liberty $liberty

# link_design drops the modules read so far, so each case reads its netlist
# again. Warnings go to the report while it is redirected, and the caller
# looks for them there as well as on the console.
sta::redirect_file_begin $report
foreach {name top transition instances} $cases {
    read_verilog [file join $netlists $top.v]
    link_design $top
    set_input_transition $transition [all_inputs]
    set_load $load [all_outputs]

    foreach instance [split $instances ,] {
        sta::report_line "WP_ARC $name $instance"
        report_dcalc -from [get_pins $instance/A] -to [get_pins $instance/Y] -digits 6
    }
}
sta::redirect_file_end
