/* Setup and hold tables of a flip-flop that name SETUP_HOLD, a template the library does not define */
library ("constraint_no_template") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;

    cell ("dff") {
        area : 20.019200000;
        ff ("IQ","IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0017700000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0016000000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("SETUP_HOLD") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5");
                    values("0.125, 0.183", \
                        "0.094, 0.152", \
                        "0.071, 0.130");
                }
                rise_constraint ("SETUP_HOLD") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5");
                    values("0.062, 0.114", \
                        "0.040, 0.091", \
                        "0.027, 0.078");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("SETUP_HOLD") {
                    values("-0.048");
                }
                rise_constraint ("SETUP_HOLD") {
                    values("-0.031");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
