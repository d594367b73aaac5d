* ----------------------------------------------------------------------------
* timing_run.sp : one arc, side state, slew and load
* ----------------------------------------------------------------------------
* {{tag}}: {{label}}
setplot const
{{setup}}
alter @{{source}}[pwl] = {{ramp}}
{{span}}
let step = span / {{steps}}
if step > {{longest}}
  let step = {{longest}}
end
if step < {{shortest}}
  let step = {{shortest}}
end
* whole steps, as some stop times end in "timestep too small" on the last step
let stop = step * (floor(stop / step) + 1)
set stop_text = "$&stop"
set step_text = "$&step"
tran $&step $&stop
let last = v({{output}})[length(time) - 1]
if {{short}}
  let stop = 4 * $stop_text
  tran $step_text $&stop
  let last = v({{output}})[length(time) - 1]
end
let first = v({{output}})[0]
let crossed = 0
if {{started}}
  if {{ended}}
    let crossed = 1
  end
end
if crossed > 0.5
  meas tran t_middle when v({{output}})={{middle}} {{sense}}=1
  meas tran t_lower when v({{output}})={{lower}} {{sense}}=1
  meas tran t_upper when v({{output}})={{upper}} {{sense}}=1
  echo WP_T {{tag}} $&t_middle $&t_lower $&t_upper
  let reach = {{reach}} - {{input_middle}}
  if reach < {{floor}}
    let reach = {{floor}}
  end
  set reach_text = "$&reach"
  setplot const
  let reaches[{{index}}] = $reach_text
else
  echo WP_MISS {{tag}} $&first $&last
end
echo WP_TRAN {{tag}}
echo WP_STATE {{tag}}
destroy all
