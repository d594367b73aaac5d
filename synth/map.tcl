# ----------------------------------------------------------------------------
# map.tcl : small design mapped onto one Liberty library
# ----------------------------------------------------------------------------

# inputs
set here    [file dirname [file normalize [info script]]]
set rtl     [file join $here adder_compare.v]
set top     adder_compare
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# ABC keeps a merged copy of each Liberty file under the temp folder and reuses it
# while it is no older than the file, so a library rewritten within the same
# second would be mapped with its old cells. The cache is turned off.
yosys libcache -scl -disable

# read
yosys read_liberty -lib $liberty
yosys read_verilog $rtl
yosys hierarchy -check -top $top

# generic synthesis
yosys synth -flatten -top $top

# technology mapping
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys check -assert
yosys select -assert-none {t:$*}
yosys stat -liberty $liberty

# netlist
yosys write_verilog -noattr -noexpr $netlist
