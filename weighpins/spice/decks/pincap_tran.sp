* weighpins pin capacitance by charge integration: {{cell}} at {{corner}}
* ----------------------------------------------------------------------------
* pincap_tran.sp : pin charge over a ramp and a hold, every side state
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

.control
set filetype=binary
set noaskquit
{{runs}}
echo WP_DONE
quit
.endc
.end
