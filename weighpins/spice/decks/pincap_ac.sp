* weighpins pin capacitance by AC admittance: {{cell}} at {{corner}}
* ----------------------------------------------------------------------------
* pincap_ac.sp : C(V) of every pin and side state, refined where it bends
* ----------------------------------------------------------------------------
* models {{models_digest}}
.lib "{{models}}" {{section}}
.temp {{temp}}

{{subckt}}
* supplies
{{supplies}}

* pins and loads
{{sources}}
{{loads}}

Xcell {{ports}} {{cell}}
{{nodesets}}

.control
set noaskquit
{{states}}
echo WP_DONE
quit
.endc
.end
