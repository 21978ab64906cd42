/* A library cut off inside a pin */
library ("timing_view_garbled") {
    capacitive_load_unit(1, "pf");
    cell ("tv_ebufn") {
        pin ("Z") {
            three_state : "TE_B"
            capacitance : 0.005;
