/* Buffer with tables of a defined template, the base of the merge cases with a missing template */
library ("merge_base") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;

    lu_table_template ("del_2_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 1.5");
        index_2("0.0005, 0.012, 0.072");
    }

    cell ("buf") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0017500000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("del_2_3") {
                    values("0.112, 0.141, 0.284", \
                        "0.198, 0.229, 0.377");
                }
                cell_rise ("del_2_3") {
                    values("0.085, 0.119, 0.318", \
                        "0.151, 0.187, 0.391");
                }
                fall_transition ("del_2_3") {
                    values("0.021, 0.044, 0.193", \
                        "0.034, 0.055, 0.198");
                }
                rise_transition ("del_2_3") {
                    values("0.026, 0.068, 0.421", \
                        "0.039, 0.077, 0.424");
                }
            }
        }
    }
}
