/* Small cells of the made-up kit nokit for the path writer and tie check */
library ("nokit__tt_025C_1v80") {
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
    slew_derate_from_library : 0.75;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map(VGND, 0);
    voltage_map(VNB, 0);
    voltage_map(VPB, 1.8);
    voltage_map(VPWR, 1.8);
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 1.0");
        index_2("0.001, 0.1");
    }

    cell ("nokit__inv") {
        area : 5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
        }
    }

    cell ("nokit__xnor2") {
        area : 5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "B";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
        }
    }

    cell ("nokit__a21o") {
        area : 5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "(A1&A2) | B1";
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                /* Side states in the tables, slowest at each point: !A1&!A2, A1&!A2 */
                related_pin : "B1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
        }
    }

    cell ("nokit__o21a") {
        area : 5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "(A1|A2) & B1";
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
        }
    }

    cell ("nokit__ebufn") {
        area : 5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise ("delay_2x2") {
                    values("0.02, 0.30", "0.10, 0.42");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.20", "0.08, 0.31");
                }
                rise_transition ("delay_2x2") {
                    values("0.03, 0.50", "0.20, 0.55");
                }
                fall_transition ("delay_2x2") {
                    values("0.02, 0.35", "0.15, 0.40");
                }
            }
        }
    }
}
