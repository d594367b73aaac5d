* ----------------------------------------------------------------------------
* clocked_run.sp : one clock state, output edge, clock slew and load
* ----------------------------------------------------------------------------
* {{tag}}: {{label}}
setplot const
{{setup}}
{{span}}
let stop = stop + {{edge}}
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
{{first}}
if $stopped < 0.5
  let last = v({{output}})[length(time) - 1]
  if {{short}}
    let stop = {{edge}} + 4 * ($stop_text - {{edge}})
    let stop = $step_text * (floor(stop / $step_text) + 1)
    set stop_text = "$&stop"
{{extended}}
  end
end
let crossed = 0
if $stopped < 0.5
  meas tran first find v({{output}}) at={{edge}}
  let last = v({{output}})[length(time) - 1]
  if {{started}}
    if {{ended}}
      let crossed = 1
    end
  end
end
* An output that switched faster than the step allows is run again with a step of a
* twentieth of its own transition, because a coarse step misplaces its crossings.
if crossed > 0.5
  meas tran t_lower when v({{output}})={{lower}} {{sense}}=1 td={{edge}}
  meas tran t_upper when v({{output}})={{upper}} {{sense}}=1 td={{edge}}
  let own = abs(t_upper - t_lower)
  if $step_text > own / {{steps_a_transition}}
    let step = own / {{steps_a_transition}}
    if step < {{shortest}}
      let step = {{shortest}}
    end
    let stop = step * (floor($stop_text / step) + 1)
    set step_text = "$&step"
    set stop_text = "$&stop"
{{refined}}
    let crossed = 0
    if $stopped < 0.5
      meas tran first find v({{output}}) at={{edge}}
      let last = v({{output}})[length(time) - 1]
      if {{started}}
        if {{ended}}
          let crossed = 1
        end
      end
    end
  end
end
if $stopped < 0.5
  if crossed > 0.5
    meas tran t_middle when v({{output}})={{middle}} {{sense}}=1 td={{edge}}
    meas tran t_lower when v({{output}})={{lower}} {{sense}}=1 td={{edge}}
    meas tran t_upper when v({{output}})={{upper}} {{sense}}=1 td={{edge}}
    echo WP_T {{tag}} $&t_middle $&t_lower $&t_upper $step_text $&first
    let reach = {{reach}} - {{clock_middle}}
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
end
echo WP_STATE {{tag}}
destroy all
