* Disable sweep of {cell}, {input} to {output}: the driven output is pulled toward the far rail through Rpull and timed to its first move off the driven rail
* Side inputs: {state}
{sides}compose ramp1 values {ramps1}
compose load values {loads}
compose window values {windows}
alter rhold = 1e12
alter rpull = {pull}
alter @vpull[pulse] = [ {far} {far} 0 1p 1p 1 2 ]
alter @vhold[pulse] = [ {far} {far} 0 1p 1p 1 2 ]
foreach k {points}
  let ramp1_now = ramp1[$k]
  let window_now = window[$k]
  let load_now = load[$k]
  let start1 = {lead}
  let stop = start1 + window_now
  let step = ramp1_now / 20
  if step > window_now / 100
    let step = window_now / 100
  end
  alter @{source}[pulse] = [ {in_initial} {in_final} $&start1 $&ramp1_now $&ramp1_now $&window_now 1 ]
  alter cload = load_now
  tran $&step $&stop 0 $&step

  * Measure the output at the start of the edge, and when it has left the driven rail
  meas tran level1 find v(out) at=$&start1
  meas tran in1 when v({node})={in_v1} {in_dir1}=1
  meas tran moved1 when v(out)={moved_v1} {moved_dir1}=1 td=$&start1
  echo "R disable $k pin={pin} when={when} start1=$&start1 ramp1=$&ramp1_now load=$&load_now window=$&window_now level1=$&level1 in1=$&in1 moved1=$&moved1"
  destroy all
end
alter rpull = 1e12
