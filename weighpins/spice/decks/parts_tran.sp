* weighpins hand-model output parts: {{cell}} at {{corner}}
* ----------------------------------------------------------------------------
* parts_tran.sp : output delay and transition at five loads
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
set noaskquit
{{runs}}
echo WP_DONE
quit
.endc
.end
