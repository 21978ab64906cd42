* Output capacitance sweep of {cell}: the clamp source ramps {output} while its driver is disabled
* Inputs: {state}
{sides}compose ramp1 values {ramps1}
compose ramp2 values {ramps2}
compose window values {windows}
alter cload = 1e-18
alter rhold = 1e-3
foreach k {points}
  let ramp1_now = ramp1[$k]
  let ramp2_now = ramp2[$k]
  let window_now = window[$k]
  let start1 = {lead}
  let start2 = start1 + window_now
  let stop = start2 + window_now
  let width = window_now - ramp1_now
  let step = ramp1_now / 20
  if step > window_now / 100
    let step = window_now / 100
  end
  alter @{source}[pulse] = [ {in_initial} {in_final} $&start1 $&ramp1_now $&ramp2_now $&width 1 ]
  tran $&step $&stop 0 $&step

  * Measure the charge of each edge over the same windows as an input's
  meas tran in1 when v({node})={in_v1} {in_dir1}=1
  meas tran inearly1 when v({node})={in_early_v1} {in_dir1}=1
  meas tran inlate1 when v({node})={in_late_v1} {in_dir1}=1
  meas tran charge1 integ i({source}) from=$&start1 to=$&in1
  meas tran slewcharge1 integ i({source}) from=$&inearly1 to=$&inlate1
  meas tran in2 when v({node})={in_v2} {in_dir2}=1 td=$&start2
  meas tran inearly2 when v({node})={in_early_v2} {in_dir2}=1 td=$&start2
  meas tran inlate2 when v({node})={in_late_v2} {in_dir2}=1 td=$&start2
  meas tran charge2 integ i({source}) from=$&start2 to=$&in2
  meas tran slewcharge2 integ i({source}) from=$&inearly2 to=$&inlate2
  echo "R output $k pin={pin} when={when} start1=$&start1 start2=$&start2 ramp1=$&ramp1_now ramp2=$&ramp2_now window=$&window_now in1=$&in1 inearly1=$&inearly1 inlate1=$&inlate1 charge1=$&charge1 slewcharge1=$&slewcharge1 in2=$&in2 inearly2=$&inearly2 inlate2=$&inlate2 charge2=$&charge2 slewcharge2=$&slewcharge2"
  destroy all
end
alter rhold = 1e12
alter @vhold[pulse] = [ 0 0 1n 10p 10p 1 2 ]
