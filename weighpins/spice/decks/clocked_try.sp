* ----------------------------------------------------------------------------
* clocked_try.sp : one transient, run again once where ngspice stops it
* ----------------------------------------------------------------------------
set stopped = 0
tran $step_text $stop_text >& tran.log
echo WP_TRAN {{tag}}{{kind}}
let reached = 0
if length(time) > 0
  let reached = time[length(time) - 1]
end
if reached < $stop_text * {{whole}}
  echo WP_RETRY {{tag}} $&reached $step_text
  let step = $step_text * {{shorter}}
  let stop = step * (floor($stop_text / step) + 1)
  set step_text = "$&step"
  set stop_text = "$&stop"
  tran $step_text $stop_text >& tran.log
  echo WP_TRAN {{tag}}{{kind}} retried
  let reached = 0
  if length(time) > 0
    let reached = time[length(time) - 1]
  end
  if reached < $stop_text * {{whole}}
    set stopped = 1
    echo WP_STOP {{tag}} $&reached $step_text
  end
end
if $stopped < 0.5
  shell cat tran.log
end
