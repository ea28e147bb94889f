/* A case of tests/test_conditional.py: X = A ^ B with one timing group per level of B, as cutab
   writes an arc of several side states. The numbers are made up; at 0.1 ns and 0.002 pF, a grid
   point, the cell_rise of the group of !B is 0.150 ns and that of B is 0.210 ns. */
library ("sta_conditional") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("xor_case") {
        area : 8.7584000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.1200000000, 0.1800000000", \
                        "0.1600000000, 0.2200000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.1500000000, 0.2300000000", \
                        "0.1900000000, 0.2700000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.0400000000, 0.1000000000", \
                        "0.0500000000, 0.1100000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.0500000000, 0.1200000000", \
                        "0.0600000000, 0.1300000000");
                }
                sdf_cond : "B==1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.0900000000, 0.1500000000", \
                        "0.1300000000, 0.1900000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.2100000000, 0.2900000000", \
                        "0.2500000000, 0.3300000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.0400000000, 0.1000000000", \
                        "0.0500000000, 0.1100000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.0500000000, 0.1200000000", \
                        "0.0600000000, 0.1300000000");
                }
                sdf_cond : "B==1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
            }
        }
    }
}
