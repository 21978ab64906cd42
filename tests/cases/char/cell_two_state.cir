* chalk-table testbench: {cell} at {corner}, {vdd} V, {temp} C
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.option method=gear reltol=1e-4 chgtol=1e-16

* Supplies
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* One source an input; the blocks ramp the input under test and hold the others
{input_sources}
* Output load and the output clamp
Cload out 0 1e-15
Rhold out hold 1e12
Vhold hold 0 pulse(0 0 1n 10p 10p 1 2)

X1 {ports} {cell}
.end
