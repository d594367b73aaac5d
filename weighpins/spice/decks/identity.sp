* weighpins model identity: {{devices}} at {{corner}}
* ----------------------------------------------------------------------------
* identity.sp : device currents of a model library at three biases
* ----------------------------------------------------------------------------
* models {{models_digest}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* devices
{{instances}}

* sources
{{sources}}

.control
set filetype=binary
set noaskquit
{{runs}}
echo WP_DONE
quit
.endc
.end
