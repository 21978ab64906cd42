/* An inverter and no three-state output */
library ("timing_view_none") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "ff");
    nom_voltage : 1.8;
    type ("bus2") {
        base_type : "array";
        data_type : "bit";
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
    }
    lu_table_template ("delay_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.1, 1");
        index_2("1, 10, 100");
    }
    lu_table_template ("load_first") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1("2, 20");
        index_2("0.01, 1");
    }
    lu_table_template ("disable_3") {
        variable_1 : input_net_transition;
        index_1("0.01, 0.1, 1");
    }
    power_lut_template ("power_2_2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 1");
        index_2("1, 100");
    }

    cell ("tv_inv") {
        pin ("A") {
            direction : input;
            capacitance : 1.7;
            rise_capacitance_range(1.7, 1.9);
            fall_capacitance_range(1.5, 1.65);
        }
        pin ("Y") {
            direction : output;
            capacitance : 2.5;
            rise_capacitance_range(2.1, 2.9);
            fall_capacitance_range(2.2, 2.8);
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3_3") {
                    values("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                }
                cell_fall ("delay_3_3") {
                    values("0.17, 0.18, 0.19", "0.27, 0.28, 0.29", "0.37, 0.38, 0.39");
                }
            }
        }
    }
}
