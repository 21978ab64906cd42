# Keep the buffer driving
set_case_analysis 0 [get_ports te_b]
