* Three-state test cells for the characteriser, written for its own tests
* small_ebufn drives Z to the level of A through 5 kohm while TE_B is low and
* lets it float while TE_B is high. Z carries 2 fF of its own, A 2 fF, TE_B 3 fF.
.subckt small_ebufn A TE_B VGND VPWR Z
CA A VGND 2f
CT TE_B VGND 3f
CZ Z VGND 2f
BZ VGND Z I=(v(A) - v(Z))*0.5*(1 - tanh(20*(v(TE_B) - 0.9)))/5k
.ends

* small_ebufn_keep adds a 10 kohm keeper that pulls Z to its nearer rail. The
* driver still wins over it, but the current into a source that holds Z 10 %
* off its rail falls to a third of its value when the driver turns off, never
* to a tenth.
.subckt small_ebufn_keep A TE_B VGND VPWR Z
CA A VGND 2f
CT TE_B VGND 3f
CZ Z VGND 2f
BZ VGND Z I=(v(A) - v(Z))*0.5*(1 - tanh(20*(v(TE_B) - 0.9)))/5k
BK VGND Z I=(0.9 + 0.9*tanh(20*(v(Z) - 0.9)) - v(Z))/10k
.ends

* small_ebufn_skew turns its driver off gently around TE_B = 0.9 V while A is
* high and around 1.2 V while A is low, so its two disable edges differ and
* the time step of a transient hardly moves where the current crosses a tenth.
.subckt small_ebufn_skew A TE_B VGND VPWR Z
CA A VGND 2f
CT TE_B VGND 3f
CZ Z VGND 2f
BZ VGND Z I=(v(A) - v(Z))*0.5*(1 - tanh(4*(v(TE_B) - 0.9 - 0.3*(1 - v(A)/1.8))))/5k
.ends
