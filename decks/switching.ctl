* Switching sweep of {cell}, {input} to {output}: a rising and a falling input edge a transient
* Side inputs: {state}
{sides}compose ramp1 values {ramps1}
compose ramp2 values {ramps2}
compose load values {loads}
compose window values {windows}
alter rhold = 1e12
foreach k {points}
  let ramp1_now = ramp1[$k]
  let ramp2_now = ramp2[$k]
  let window_now = window[$k]
  let load_now = load[$k]
  let start1 = {lead}
  let start2 = start1 + window_now
  let stop = start2 + window_now
  let width = window_now - ramp1_now
  let step = ramp1_now / 20
  if step > window_now / 100
    let step = window_now / 100
  end
  if step > {step_limit}
    let step = {step_limit}
  end
  alter @{source}[pulse] = [ {in_initial} {in_final} $&start1 $&ramp1_now $&ramp2_now $&width 1 ]
  alter cload = load_now
  tran $&step $&stop 0 $&step

  * Measure the first edge
  meas tran in1 when v({node})={in_v1} {in_dir1}=1
  meas tran inearly1 when v({node})={in_early_v1} {in_dir1}=1
  meas tran inlate1 when v({node})={in_late_v1} {in_dir1}=1
  meas tran out1 when v(out)={out_v1} {out_dir1}=1
  meas tran early1 when v(out)={early_v1} {out_dir1}=1
  meas tran late1 when v(out)={late_v1} {out_dir1}=1
  meas tran charge1 integ i({source}) from=$&start1 to=$&in1
  meas tran slewcharge1 integ i({source}) from=$&inearly1 to=$&inlate1
  meas tran settle1 find v(out) at=$&start2

  * Measure the second edge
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
  echo "R switching $k pin={pin} when={when} start1=$&start1 start2=$&start2 ramp1=$&ramp1_now ramp2=$&ramp2_now load=$&load_now window=$&window_now in1=$&in1 inearly1=$&inearly1 inlate1=$&inlate1 out1=$&out1 early1=$&early1 late1=$&late1 charge1=$&charge1 slewcharge1=$&slewcharge1 settle1=$&settle1 in2=$&in2 inearly2=$&inearly2 inlate2=$&inlate2 out2=$&out2 early2=$&early2 late2=$&late2 charge2=$&charge2 slewcharge2=$&slewcharge2 settle2=$&settle2"
  destroy all
end
