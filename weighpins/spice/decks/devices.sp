* weighpins device sweeps: nfet_01v8, pfet_01v8 and pfet_01v8_hvt at {{corner}}
* ----------------------------------------------------------------------------
* devices.sp : I-V sweeps and capacitances of single devices
* ----------------------------------------------------------------------------
* models {{models_digest}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* devices
{{instances}}

* terminal sources
{{sources}}

.control
set filetype=binary
set noaskquit
{{runs}}
echo WP_DONE
quit
.endc
.end
