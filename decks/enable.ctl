* Enable sweep of {cell}, {input} to {output}: the output is held at the far rail once disabled, and released before the enabling edge
* Side inputs: {state}
{sides}compose ramp1 values {ramps1}
compose ramp2 values {ramps2}
compose load values {loads}
compose window values {windows}
alter rhold = 1e12
alter @vhold[pulse] = [ {out_final} {out_final} 0 1p 1p 1 2 ]
foreach k {points}
  let ramp1_now = ramp1[$k]
  let ramp2_now = ramp2[$k]
  let window_now = window[$k]
  let load_now = load[$k]

  * Close the switch once the driver is off, and open it half the lead time before the enabling ramp.
  * It opens within 1 ps of t_release.
  let start1 = {lead}
  let t_close = start1 + ramp1_now + {off_time}
  let t_release = t_close + {hold_time}
  let start2 = t_release + {lead} / 2
  let stop = start2 + window_now
  let width = start2 - start1 - ramp1_now
  let closed = t_release - t_close - 1p
  let step = ramp1_now / 20
  if ramp2_now < ramp1_now
    let step = ramp2_now / 20
  end
  if step > window_now / 100
    let step = window_now / 100
  end
  if step > {step_limit}
    let step = {step_limit}
  end
  alter @{source}[pulse] = [ {in_initial} {in_final} $&start1 $&ramp1_now $&ramp2_now $&width 1 ]
  alter @vrelease[pulse] = [ 0 1 $&t_close 1p 1p $&closed 1 ]
  alter cload = load_now
  tran $&step $&stop 0 $&step

  * Measure the disabling edge at the input alone, since the output floats
  meas tran in1 when v({node})={in_v1} {in_dir1}=1
  meas tran inearly1 when v({node})={in_early_v1} {in_dir1}=1
  meas tran inlate1 when v({node})={in_late_v1} {in_dir1}=1
  meas tran charge1 integ i({source}) from=$&start1 to=$&in1
  meas tran slewcharge1 integ i({source}) from=$&inearly1 to=$&inlate1

  * Measure the enabling edge from the far rail
  meas tran preset2 find v(out) at=$&start2
  meas tran in2 when v({node})={in_v2} {in_dir2}=1 td=$&start2
  meas tran inearly2 when v({node})={in_early_v2} {in_dir2}=1 td=$&start2
  meas tran inlate2 when v({node})={in_late_v2} {in_dir2}=1 td=$&start2
  meas tran out2 when v(out)={out_v2} {out_dir2}=1 td=$&start2
  meas tran early2 when v(out)={early_v2} {out_dir2}=1 td=$&start2
  meas tran late2 when v(out)={late_v2} {out_dir2}=1 td=$&start2
  meas tran charge2 integ i({source}) from=$&start2 to=$&in2
  meas tran slewcharge2 integ i({source}) from=$&inearly2 to=$&inlate2
  let settle2 = v(out)[length(time) - 1]

  * Print crossing times as measured, from time zero
  echo "R enable $k pin={pin} when={when} start1=$&start1 start2=$&start2 ramp1=$&ramp1_now ramp2=$&ramp2_now load=$&load_now window=$&window_now in1=$&in1 inearly1=$&inearly1 inlate1=$&inlate1 charge1=$&charge1 slewcharge1=$&slewcharge1 in2=$&in2 inearly2=$&inearly2 inlate2=$&inlate2 out2=$&out2 early2=$&early2 late2=$&late2 charge2=$&charge2 slewcharge2=$&slewcharge2 preset2=$&preset2 settle2=$&settle2"
  destroy all
end
alter @vrelease[pulse] = [ 0 0 0 1p 1p 1 2 ]
