* Test cells for the characteriser, written for its own tests
* small_ao21 claims (A&B) | (A&C) but its output follows A only while C is
* high, and never B, so the arcs from A and B fail and the arc from C stands.
.subckt small_ao21 A B C VGND VPWR Y
CA A VGND 2f
CB B VGND 2f
CC C VGND 2f
BY yint VGND V=v(A)*v(C)/1.8
RY yint Y 10k
.ends

* small_ao21_strong keeps (A&B) | (A&C), and its output is driven twice as hard
* with B and C both high, so that state of A trails the others everywhere
.subckt small_ao21_strong A B C VGND VPWR Y
CA A VGND 2f
CB B VGND 2f
CC C VGND 2f
BY VGND Y I=(v(A)*min(v(B)+v(C), 1.8)/1.8 - v(Y))*(1 + v(B)*v(C)/3.24)/10k
.ends

* small_ao21_quick keeps (A&B) | (A&C), but a rising ramp on A faster than about
* 20 ps latches a node that stops the output following A with B high and C low.
* The search for max_capacitance runs at the middle slew only, so that state
* fails first in the screen at the fastest slew.
.subckt small_ao21_quick A B C VGND VPWR Y
CA A VGND 2f
CB B VGND 2f
CC C VGND 2f
BA copy VGND V=v(A)
CH copy edge 1f
RH edge VGND 10k
BM VGND seen I=0.5m*(1 + tanh(40*(v(edge) - 0.6)))*(1.8 - v(seen))
CM seen VGND 1f
RM seen VGND 1g
BY yint VGND V=v(A)*min(v(C) + v(B)*(1 - v(seen)/1.8), 1.8)/1.8
RY yint Y 10k
.ends

* small_bend follows A at a threshold that rises with the input's slope
* (RD and CD take its derivative), so its delay grows with the ramp up to
* about 130 ps and then falls steeply. On the grid of 10 ps to 0.1 ns that
* bend lies between the two slowest slews alone.
.subckt small_bend A VGND VPWR Y
CA A VGND 2f
CD A slope 1f
RD slope VGND 1k
BT thr VGND V=0.9 + 0.8*sgn(v(slope))*tanh(pow(abs(v(slope))/0.0125, 4))
BY yint VGND V=0.9*(1 + tanh((v(A) - v(thr))/0.01))
RY yint Y 10k
.ends

* small_step is small_bend with a threshold that snaps between its two levels,
* so its delay drops by about 60 ps at one slew between 86 and 90 ps, and no
* number of added slews interpolates across it.
.subckt small_step A VGND VPWR Y
CA A VGND 2f
CD A slope 1f
RD slope VGND 1k
BT thr VGND V=0.9 + 0.8*sgn(v(slope))*tanh(pow(min(abs(v(slope))/0.0125, 1.5), 400))
BY yint VGND V=0.9*(1 + tanh((v(A) - v(thr))/0.01))
RY yint Y 10k
.ends

* small_broken names a model that no library holds, so ngspice refuses the deck
.subckt small_broken A VGND VPWR Y
M1 Y A VGND VGND nomodel W=1u L=0.15u
.ends

* An RC for the session tests
.subckt small_rc A VGND Y
R1 A Y 1k
C1 Y VGND 1p
.ends
