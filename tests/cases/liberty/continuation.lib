library (continuation) {
    lu_table_template ("t2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("A") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("t2") {
                    index_1 ("0.01, \
0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
        }
    }
}
