# ----------------------------------------------------------------------------
# paths.tcl : longest input-to-output paths of the mapped design
# ----------------------------------------------------------------------------

# inputs
set liberty    $::env(LIBERTY)
set netlist    $::env(NETLIST)
set top        $::env(TOP)
set transition $::env(INPUT_TRANSITION)
set load       $::env(OUTPUT_LOAD)
set count      $::env(PATH_COUNT)
set report     $::env(REPORT)

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# boundary, in the library's units
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]

# The design has no clock, so no path would be reported as a timing check.
# -unconstrained reports the paths by arrival instead. One path an endpoint
# puts the paths on different outputs rather than on variants of the slowest
# one. input_pin adds the pin each stage enters, which the parser pairs with
# the stage output.
report_checks -unconstrained -path_delay max -group_path_count $count \
    -endpoint_path_count 1 -fields {input_pin slew cap} -digits 6 > $report
