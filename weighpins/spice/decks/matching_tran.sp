* weighpins delay-matching capacitance: {{cell}} at {{corner}}
* ----------------------------------------------------------------------------
* matching_tran.sp : reference driver on each input pin, then lumped
* ----------------------------------------------------------------------------
* models {{models_digest}}
.lib "{{models}}" {{section}}
.temp {{temp}}

{{subckt}}
{{driver_subckt}}
* supplies
{{supplies}}
Vmatch_vdd match_vdd 0 {{vdd}}

* pins, links and loads
{{sources}}
{{links}}
{{loads}}

* reference driver and lumped capacitor
Vmatch_in match_in 0 pwl(0 0 1 0)
Xmatch {{driver_ports}} match_driver
Cmatch match_out 0 0

Xcell {{ports}} {{cell}}

.control
set filetype=binary
set noaskquit
{{runs}}
echo WP_DONE
quit
.endc
.end
