/* Unquoted state, function, three_state and when values with parentheses, as OpenSTA and Yosys read them */
library ("paren_functions") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;

    cell ("dff_reset") {
        area : 25.024000000;
        ff ("IQ","IQN") {
            clear : (RESET_B)';
            clocked_on : (CLK);
            next_state : (D);
        }
        pin ("CLK") {
            capacitance : 0.0017700000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0016000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : (IQ);
        }
        pin ("RESET_B") {
            capacitance : 0.0019000000;
            direction : "input";
        }
    }

    cell ("and_or") {
        area : 8.7584000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0023500000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : A&(B|C);
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : (B|C);
                cell_fall ("scalar") {
                    values("0.081");
                }
                cell_rise ("scalar") {
                    values("0.094");
                }
                fall_transition ("scalar") {
                    values("0.032");
                }
                rise_transition ("scalar") {
                    values("0.047");
                }
            }
        }
    }

    cell ("and_or_spaced") {
        area : 8.7584000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0023500000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : A & (B | C);
        }
    }

    cell ("nand_postfix") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023800000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0023900000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : (A&B)';
        }
    }

    cell ("ebuf_enable") {
        area : 10.009600000;
        pin ("A") {
            capacitance : 0.0017600000;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0034600000;
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : (A);
            three_state : (TE_B);
        }
    }
}
