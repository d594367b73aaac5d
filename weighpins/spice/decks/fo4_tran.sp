* weighpins fo4: {{title}} at {{corner}}
* ----------------------------------------------------------------------------
* fo4_tran.sp : inverter into four NAND2 A pins, every case
* ----------------------------------------------------------------------------
* models {{models_digest}}
* cells {{cells_digest}}
.lib "{{models}}" {{section}}
.temp {{temp}}

{{subckts}}

* supply
VVPWR vpwr 0 {{vdd}}

* drives, set for each case below
Vdirect {{direct_in}} 0 pulse(0 0 0 1e-12 1e-12 1e-12 1e-9)
Vshaped {{shaped_source}} 0 pulse(0 0 0 1e-12 1e-12 1e-12 1e-9)

* direct and shaped nets
{{instances}}

* loads
{{loads}}

.control
set noaskquit
setplot const
compose fulls values {{fulls}}
compose drives values {{drives}}
let index = 0
while index < {{count}}
  let full = fulls[index]
  let period = 2 * full + 2 * {{hold}}
  let stop = {{lead}} + 2 * period
  let rise_from = {{lead}} + period
  let fall_from = rise_from + full + {{hold}}

* Two identical pulses are driven and the second is measured. The first
* leaves the NAND2 internal nodes and u0's output as steady switching does.
* The shaped source starts low and the direct one high, so u1's output rises
* in the first half of each pulse in both nets. The idle net stays at rest.
  if drives[index] > 0.5
    alter @Vdirect[pulse] = [ {{vdd}} 0 {{lead}} $&full $&full {{hold}} $&period ]
    alter @Vshaped[pulse] = [ 0 0 {{lead}} $&full $&full {{hold}} $&period ]
  else
    alter @Vdirect[pulse] = [ 0 0 {{lead}} $&full $&full {{hold}} $&period ]
    alter @Vshaped[pulse] = [ 0 {{vdd}} {{lead}} $&full $&full {{hold}} $&period ]
  end
  tran {{step}} $&stop 0 {{step}}
  echo WP_TRAN {{tag}} $&index

  if drives[index] > 0.5
    let u1_in = v({{direct_in}})
    let u1_out = v({{direct_out}})
  else
    let u1_in = v({{shaped_in}})
    let u1_out = v({{shaped_out}})
  end

* A missing crossing is echoed as none rather than left to meas, whose error
* would fail the whole deck without naming the case and edge.
  meas tran in_rise find u1_in at=$&rise_from
  meas tran out_rise find u1_out at=$&rise_from
  meas tran in_fall find u1_in at=$&fall_from
  meas tran out_fall find u1_out at=$&fall_from
  let in_end = u1_in[length(u1_in) - 1]
  let out_end = u1_out[length(u1_out) - 1]
  let rise_seen = (in_rise gt {{half}}) & (out_rise lt {{half}}) & (in_fall lt {{half}}) & (out_fall gt {{half}})
  let fall_seen = (in_fall lt {{half}}) & (out_fall gt {{half}}) & (in_end gt {{half}}) & (out_end lt {{half}})

  if rise_seen > 0.5
    meas tran rise_delay trig u1_in val={{half}} fall=1 td=$&rise_from targ u1_out val={{half}} rise=1 td=$&rise_from
    echo WP_DELAY {{tag}} $&index rise $&rise_delay
  else
    echo WP_DELAY {{tag}} $&index rise none
  end
  if fall_seen > 0.5
    meas tran fall_delay trig u1_in val={{half}} rise=1 td=$&fall_from targ u1_out val={{half}} fall=1 td=$&fall_from
    echo WP_DELAY {{tag}} $&index fall $&fall_delay
  else
    echo WP_DELAY {{tag}} $&index fall none
  end

  echo WP_STATE {{tag}} $&index
  setplot const
  destroy all
  let index = index + 1
end
echo WP_DONE
quit
.endc
.end
