/* Unquoted values that start with '!' before parentheses, which OpenSTA reads and Yosys 0.69 refuses */
library ("paren_negated") {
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
            clear : !(RESET_B);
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

    cell ("nand_prefix") {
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
            function : !(A&B);
        }
    }
}
