* weighpins path delay: {{title}} at {{corner}}
* ----------------------------------------------------------------------------
* paths_tran.sp : one timed path of the mapped design, every vector
* ----------------------------------------------------------------------------
* models {{models_digest}}
* cells {{cells_digest}}
.lib "{{models}}" {{section}}
.temp {{temp}}

{{subckts}}

* supply
VVPWR vpwr 0 {{vdd}}

* inputs and loads
{{sources}}
{{loads}}

* mapped design
{{instances}}

.control
set noaskquit
setplot const
compose vectors values {{vectors}}
{{levels}}
let index = 0
while index < {{count}}
  let vector = vectors[index]
{{settings}}
  tran {{step}} {{stop}}
  echo WP_TRAN {{tag}} $&vector

* A missing crossing is echoed as none rather than left to meas, whose error
* would fail the whole deck without naming the vector. The end output's last
* crossing is timed, so that a glitch ahead of its final edge is not taken.
  let first = v({{end}})[0]
  let final = v({{end}})[length(v({{end}})) - 1]
  let crossed = 0
  if {{direction}} * (first - {{half}}) < 0
    if {{direction}} * (final - {{half}}) > 0
      let crossed = 1
    end
  end
  if crossed > 0.5
    meas tran delay trig v({{start}}) val={{half}} {{start_edge}}=1 targ v({{end}}) val={{half}} {{end_edge}}=last
    echo WP_DELAY {{tag}} $&vector $&delay
  else
    echo WP_DELAY {{tag}} $&vector none
  end

  echo WP_STATE {{tag}} $&vector
  setplot const
  destroy all
  let index = index + 1
end
echo WP_DONE
quit
.endc
.end
