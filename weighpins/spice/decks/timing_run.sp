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
if follow > 0
  if step > follow / {{steps_a_transition}}
    let step = follow / {{steps_a_transition}}
  end
end
if step < {{shortest}}
  let step = {{shortest}}
end
* whole steps, as some stop times end in "timestep too small" on the last step
let stop = step * (floor(stop / step) + 1)
set stop_text = "$&stop"
set step_text = "$&step"
tran $&step $&stop
echo WP_TRAN {{tag}}
let last = v({{output}})[length(time) - 1]
if {{short}}
  let stop = 4 * $stop_text
  let stop = $step_text * (floor(stop / $step_text) + 1)
  set stop_text = "$&stop"
  tran $step_text $stop_text
  echo WP_TRAN {{tag}} extended
  let last = v({{output}})[length(time) - 1]
end
let first = v({{output}})[0]
let crossed = 0
if {{started}}
  if {{ended}}
    let crossed = 1
  end
end
* An output that switched faster than the step allows is run again with a step of a
* twentieth of its own transition, because a coarse step misplaces its crossings.
if crossed > 0.5
  meas tran t_lower when v({{output}})={{lower}} {{sense}}=1
  meas tran t_upper when v({{output}})={{upper}} {{sense}}=1
  let own = abs(t_upper - t_lower)
  if $step_text > own / {{steps_a_transition}}
    let step = own / {{steps_a_transition}}
    if step < {{shortest}}
      let step = {{shortest}}
    end
    let stop = step * (floor($stop_text / step) + 1)
    set step_text = "$&step"
    tran $&step $&stop
    echo WP_TRAN {{tag}} refined
    let first = v({{output}})[0]
    let last = v({{output}})[length(time) - 1]
    let crossed = 0
    if {{started}}
      if {{ended}}
        let crossed = 1
      end
    end
  end
end
if crossed > 0.5
  meas tran t_middle when v({{output}})={{middle}} {{sense}}=1
  meas tran t_lower when v({{output}})={{lower}} {{sense}}=1
  meas tran t_upper when v({{output}})={{upper}} {{sense}}=1
  echo WP_T {{tag}} $&t_middle $&t_lower $&t_upper $step_text
  let reach = {{reach}} - {{input_middle}}
  if reach < {{floor}}
    let reach = {{floor}}
  end
  set reach_text = "$&reach"
  let own = abs(t_upper - t_lower)
  set own_text = "$&own"
  setplot const
  let reaches[{{index}}] = $reach_text
  let transitions[{{index}}] = $own_text
else
  echo WP_MISS {{tag}} $&first $&last
end
echo WP_STATE {{tag}}
destroy all
