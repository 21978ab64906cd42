/* Three cells for the path-judge tests, with every table value different */
library ("path_judge_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.1, 0.5");
        index_2("0.001, 0.01, 0.05");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    values("0.011, 0.031, 0.101", "0.019, 0.042, 0.117", "0.047, 0.078, 0.161");
                }
                cell_fall ("delay_3x3") {
                    values("0.009, 0.025, 0.083", "0.016, 0.036, 0.097", "0.041, 0.066, 0.139");
                }
                rise_transition ("delay_3x3") {
                    values("0.012, 0.044, 0.171", "0.024, 0.052, 0.178", "0.072, 0.093, 0.212");
                }
                fall_transition ("delay_3x3") {
                    values("0.008, 0.033, 0.127", "0.021, 0.041, 0.133", "0.063, 0.077, 0.159");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.01;
        pin ("A0") {
            direction : input;
            capacitance : 0.0018;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.0019;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.0034;
        }
        pin ("Y") {
            direction : output;
            function : "!((A0&!S)|(A1&S))";
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                when : "A1&!A0";
                cell_rise ("delay_3x3") {
                    values("0.020, 0.050, 0.150", "0.035, 0.068, 0.171", "0.080, 0.122, 0.236");
                }
                cell_fall ("delay_3x3") {
                    values("0.017, 0.043, 0.129", "0.030, 0.059, 0.148", "0.069, 0.105, 0.204");
                }
                rise_transition ("delay_3x3") {
                    values("0.026, 0.083, 0.303", "0.038, 0.091, 0.311", "0.094, 0.132, 0.344");
                }
                fall_transition ("delay_3x3") {
                    values("0.018, 0.057, 0.209", "0.031, 0.066, 0.216", "0.081, 0.103, 0.247");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                when : "A0&!A1";
                cell_rise ("delay_3x3") {
                    values("0.023, 0.054, 0.157", "0.039, 0.073, 0.179", "0.086, 0.129, 0.245");
                }
                cell_fall ("delay_3x3") {
                    values("0.021, 0.047, 0.135", "0.034, 0.064, 0.155", "0.074, 0.111, 0.212");
                }
                rise_transition ("delay_3x3") {
                    values("0.029, 0.087, 0.309", "0.042, 0.096, 0.318", "0.099, 0.138, 0.352");
                }
                fall_transition ("delay_3x3") {
                    values("0.022, 0.061, 0.214", "0.035, 0.071, 0.222", "0.086, 0.109, 0.254");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    values("0.015, 0.039, 0.126", "0.026, 0.052, 0.143", "0.061, 0.094, 0.193");
                }
                cell_fall ("delay_3x3") {
                    values("0.013, 0.034, 0.112", "0.022, 0.046, 0.128", "0.054, 0.083, 0.174");
                }
                rise_transition ("delay_3x3") {
                    values("0.019, 0.061, 0.228", "0.031, 0.069, 0.236", "0.084, 0.112, 0.271");
                }
                fall_transition ("delay_3x3") {
                    values("0.014, 0.046, 0.171", "0.027, 0.054, 0.179", "0.073, 0.091, 0.206");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    values("0.017, 0.042, 0.131", "0.029, 0.056, 0.149", "0.065, 0.099, 0.201");
                }
                cell_fall ("delay_3x3") {
                    values("0.014, 0.036, 0.117", "0.024, 0.049, 0.133", "0.057, 0.087, 0.181");
                }
                rise_transition ("delay_3x3") {
                    values("0.021, 0.064, 0.233", "0.033, 0.072, 0.241", "0.087, 0.116, 0.277");
                }
                fall_transition ("delay_3x3") {
                    values("0.016, 0.049, 0.176", "0.029, 0.057, 0.184", "0.076, 0.095, 0.211");
                }
            }
        }
    }
}
