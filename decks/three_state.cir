* Release switch of the three-state output {output}
* Blocks close Srelease to hold the output at the clamp's level and open it to release the output.
Srelease out hold release 0 release_switch
Vrelease release 0 pulse(0 0 0 1p 1p 1 2)
.model release_switch sw vt=0.5 vh=0.2 ron=1 roff=1e11
