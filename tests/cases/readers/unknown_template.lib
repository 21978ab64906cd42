/* Table naming a template that the library does not define */
library ("unknown") {
    lu_table_template ("del_2_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("inv") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("del_7_7") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.012, 0.072");
                    values ("0.025, 0.066, 0.271", \
                            "0.101, 0.148, 0.358");
                }
            }
        }
    }
}
