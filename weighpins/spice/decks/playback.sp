* weighpins hand-model RC playback at {{corner}}
* ----------------------------------------------------------------------------
* playback.sp : predicted R_eq and load behind an ideal switch
* ----------------------------------------------------------------------------
.model wp_switch sw vt={{threshold}} vh=0 ron={{on_resistance}} roff={{off_resistance}}

Vsupply supply 0 {{vdd}}
Vclose close 0 pwl(0 0 {{closing}} {{vdd}})

{{circuits}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}} uic
{{measures}}
echo WP_TRAN playback
echo WP_STATE playback
echo WP_DONE
quit
.endc
.end
