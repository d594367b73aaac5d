* weighpins timing tables: {{cell}} at {{corner}}
* ----------------------------------------------------------------------------
* timing_tran.sp : delay and transition of every arc point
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
* each point's stop time follows the reach of an earlier point, its origin
let reaches = vector({{count}}) * 0 + {{estimate}}
let transitions = vector({{count}}) * 0
{{runs}}
echo WP_DONE
quit
.endc
.end
