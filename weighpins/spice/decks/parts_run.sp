* ----------------------------------------------------------------------------
* parts_run.sp : one output edge at one load
* ----------------------------------------------------------------------------
* {{tag}}: {{label}}
setplot const
{{setup}}
alter @{{source}}[pwl] = {{ramp}}
tran {{step}} {{stop}} 0 {{step}}
let first = v({{output}})[0]
let last = v({{output}})[length(time) - 1]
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
  echo WP_PART {{tag}} $&t_middle $&t_lower $&t_upper
else
  echo WP_MISS {{tag}} $&first $&last
end
echo WP_TRAN {{tag}}
echo WP_STATE {{tag}}
destroy all
