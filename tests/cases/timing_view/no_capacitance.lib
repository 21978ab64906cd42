/* A three-state output without any capacitance */
library ("timing_view_no_capacitance") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.8;
    lu_table_template ("delay_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 1");
        index_2("0.001, 0.1");
    }

    cell ("tv_bare_ebufn") {
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.0038;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_2_2") {
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
