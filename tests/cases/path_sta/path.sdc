# Timed path constraints, in the library units (ns, pF)
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports path_in]
set_output_delay 0 -clock virtual [get_ports path_out]
set_input_transition 0.1 [get_ports path_in]
set_load 0.008 [get_ports path_out]
