* weighpins clocked timing: {{cell}} at {{corner}}
* ----------------------------------------------------------------------------
* clocked_tran.sp : clock to output delay and transition of a flip-flop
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
* Every transient writes ngspice's messages to tran.log, which is printed only for a run that
* reached its stop time. A run that ngspice stopped on a numerical error is run again once with
* a shorter step, and is never read as the cell's failure to store.
* each point's stop time follows the reach of an earlier point, its origin
let reaches = vector({{count}}) * 0 + {{estimate}}
let transitions = vector({{count}}) * 0
{{runs}}
echo WP_DONE
quit
.endc
.end
