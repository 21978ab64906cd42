* Disable sweep of {cell}, {input} to {output}: a source holds the output {held} V off its driven rail, and the driver's current into it is timed to its fall
* Side inputs: {state}
{sides}compose ramp1 values {ramps1}
compose window values {windows}
alter cload = 1e-18
alter rhold = 1e-3
alter @vhold[pulse] = [ {held} {held} 0 1p 1p 1 2 ]
foreach k {points}
  let ramp1_now = ramp1[$k]
  let window_now = window[$k]
  let start1 = {lead}
  let stop = start1 + window_now
  let step = ramp1_now / 50
  if step > {step_limit}
    let step = {step_limit}
  end
  alter @{source}[pulse] = [ {in_initial} {in_final} $&start1 $&ramp1_now $&ramp1_now $&window_now 1 ]
  tran $&step $&stop 0 $&step

  * Measure the current before the edge, and the last time it falls through the fraction of it
  meas tran current1 find i(vhold) at=$&start1
  let target1 = current1 * {fraction}
  meas tran in1 when v({node})={in_v1} {in_dir1}=1
  meas tran off1 when i(vhold)=$&target1 {off_dir1}=last td=$&start1
  let last1 = i(vhold)[length(time) - 1]
  echo "R disable $k pin={pin} when={when} start1=$&start1 ramp1=$&ramp1_now window=$&window_now current1=$&current1 in1=$&in1 off1=$&off1 last1=$&last1"
  destroy all
end
alter rhold = 1e12
alter @vhold[pulse] = [ 0 0 1n 10p 10p 1 2 ]
