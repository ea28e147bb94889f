/* A case of tests/test_templates.py: one cell whose tables have their own indices of three shapes
   (3 by 2, 2 by 2 and, for power, 3 by 2), all naming the kit's 7 by 7 templates, as cutab timing and
   cutab power leave them before the templates are declared. The numbers are made up. */
library ("templates_shapes") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("inv_case") {
        area : 1.0000000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0010000000, 0.0020000000", \
                        "0.0030000000, 0.0040000000", \
                        "0.0050000000, 0.0060000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0011000000, 0.0021000000", \
                        "0.0031000000, 0.0041000000", \
                        "0.0051000000, 0.0061000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0100000000, 0.0200000000", \
                        "0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.0600000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0110000000, 0.0210000000", \
                        "0.0510000000, 0.0610000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0120000000, 0.0220000000", \
                        "0.0320000000, 0.0420000000", \
                        "0.0520000000, 0.0620000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0130000000, 0.0230000000", \
                        "0.0530000000, 0.0630000000");
                }
            }
        }
    }
}
