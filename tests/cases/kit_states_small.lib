/* A two-state arc for the kit's event energy by side state: X from A of an xor, and A's input-pin power. */
library (kit_states_small) {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    power_lut_template (power_2x2) {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.5");
        index_2 ("0.001, 0.03");
    }
    power_lut_template (power_input_2) {
        variable_1 : "input_transition_time";
        index_1 ("0.05, 0.5");
    }
    cell (sky130_fd_sc_hd__xor2_1) {
        pin (A) {
            direction : "input";
            internal_power () {
                rise_power (power_input_2) {
                    index_1 ("0.05, 0.5");
                    values ("0.002, 0.004");
                }
                fall_power (power_input_2) {
                    index_1 ("0.05, 0.5");
                    values ("0.005, 0.007");
                }
            }
        }
        pin (B) {
            direction : "input";
        }
        pin (X) {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            internal_power () {
                related_pin : "A";
                rise_power (power_2x2) {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.03");
                    values ("0.010, 0.020", \
                        "0.030, 0.040");
                }
                fall_power (power_2x2) {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.03");
                    values ("-0.001, -0.020", \
                        "0.006, -0.030");
                }
            }
        }
    }
}
