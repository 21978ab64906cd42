/* Three-state buffers and an inverter for the timing view, in femtofarads */
library ("timing_view_shift") {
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

    cell ("tv_ebufn") {
        pin ("A") {
            direction : input;
            capacitance : 1.7;
            rise_capacitance : 1.8;
            fall_capacitance : 1.6;
            rise_capacitance_range(1.7, 1.9);
            fall_capacitance_range(1.5, 1.65);
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 3.8;
        }
        pin ("Z") {
            direction : output;
            capacitance : 5.9;
            rise_capacitance : 5.5;
            fall_capacitance : 6.4;
            /* Ranges as sign-off writes them */
            rise_capacitance_range(2.1, 5.8);
            fall_capacitance_range(2.2, 6.9);
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_3_3") {
                    values("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                }
                rise_transition ("delay_3_3") {
                    index_1("0.02, 0.2, 2");
                    index_2("1.5, 15, 150");
                    values("0.04, 0.05, 0.06", "0.14, 0.15, 0.16", "0.24, 0.25, 0.26");
                }
                cell_fall ("delay_3_3") {
                    index_1("0.02, 0.2, 2");
                    values("0.17, 0.18, 0.19", "0.27, 0.28, 0.29", "0.37, 0.38, 0.39");
                }
                fall_transition ("load_first") {
                    values("0.03, 0.09", "0.07, 0.13");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise ("disable_3") {
                    values("0.05, 0.06, 0.07");
                }
                cell_fall ("disable_3") {
                    values("0.08, 0.09, 0.1");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_2") {
                    values("0.001, 0.002", "0.003, 0.004");
                }
                fall_power ("power_2_2") {
                    values("0.005, 0.006", "0.007, 0.008");
                }
            }
        }
    }

    cell ("tv_ebufn_plain") {
        pin ("A") {
            direction : input;
            capacitance : 1.2;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 2.4;
        }
        pin ("Z") {
            direction : output;
            capacitance : 4.25;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_3_3") {
                    values("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                }
                cell_fall ("delay_3_3") {
                    values("0.17, 0.18, 0.19", "0.27, 0.28, 0.29", "0.37, 0.38, 0.39");
                }
            }
        }
    }

    cell ("tv_ebufn_bus") {
        pin ("A") {
            direction : input;
            capacitance : 1.2;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 2.4;
        }
        bus ("Z") {
            bus_type : "bus2";
            direction : output;
            capacitance : 3;
            three_state : "TE_B";
            pin ("Z[0]") {
                function : "A";
                timing () {
                    related_pin : "A";
                    timing_sense : positive_unate;
                    cell_rise ("delay_3_3") {
                        values("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                    }
                }
            }
        }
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
