/* Inverter whose cell_rise names del_9_9, a template the library does not define, beside tables of a defined one */
library ("cell_rise_no_template") {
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

    cell ("inv") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023800000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_2_3") {
                    values("0.021, 0.052, 0.198", \
                        "0.088, 0.131, 0.307");
                }
                cell_rise ("del_9_9") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.012, 0.072");
                    values("0.025, 0.066, 0.271", \
                        "0.101, 0.148, 0.358");
                }
                fall_transition ("del_2_3") {
                    values("0.017, 0.058, 0.262", \
                        "0.123, 0.141, 0.315");
                }
                rise_transition ("del_2_3") {
                    values("0.024, 0.089, 0.428", \
                        "0.151, 0.178, 0.455");
                }
            }
        }
    }
}
