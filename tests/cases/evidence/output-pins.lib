/* Three-state cells for chalk_evidence's own checks: pins with every, one and no capacitance form, and an enable that acts as it rises */
library (output_pins) {
    capacitive_load_unit (1, pf);
    time_unit : "1ns";
    cell ("three_state_cell") {
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
        }
        pin ("TE_B") {
            direction : input;
        }
        pin ("Z") {
            direction : output;
            capacitance : 0.0027;
            function : "(A)";
            three_state : "(TE_B)";
        }
    }
    cell ("rising_enable") {
        pin ("A") {
            direction : input;
        }
        pin ("EN") {
            direction : input;
        }
        pin ("Z") {
            direction : output;
            function : "(A)";
            three_state : "(!EN)";
        }
    }
}
