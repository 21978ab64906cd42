* chalk-table tables between grid points: {cell} at {corner}, {vdd} V, {temp} C, one instance a state
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.option method=gear reltol=1e-4 chgtol=1e-16

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* One ramp drives the pin of every instance; each output has its own load
Vin in 0 pulse(0 {vdd} 20p 10p 10p 1n 1)
{instances}
.control
set num_threads=1
{points}
.endc
.end
