# ----------------------------------------------------------------------------
# equiv.tcl : mapped netlist proved equal to the RTL
# ----------------------------------------------------------------------------

# inputs
set here    [file dirname [file normalize [info script]]]
set rtl     [file join $here adder_compare.v]
set top     adder_compare
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# reference
yosys read_verilog $rtl
yosys proc
yosys rename $top gold

# mapped netlist, with cell models built from each Liberty function
yosys read_liberty $liberty
yosys read_verilog $netlist
yosys rename $top gate
yosys hierarchy -check

# proof
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-ports miter
