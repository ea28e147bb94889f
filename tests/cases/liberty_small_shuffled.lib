// The small test library again, with its attributes and groups in another
// order, other comments and whitespace, and plain words left unquoted.
library (cutab_small) {
    technology(cmos);
    define(def_sim_opt, library, string);
    time_unit : "1ns" ;
    delay_model : table_lookup;
    capacitive_load_unit(1.0000000000, pf);
    voltage_unit : "1V";
    nom_voltage: 1.8000000000;
    default_wire_load_mode : "top";
    voltage_map(VGND, 0.0000000000);
    voltage_map(VPWR, 1.8000000000);
    power_lut_template (power_2_3) {
        index_2("1,2,3");
        index_1("1,2");
        variable_2 : total_output_net_capacitance;
        variable_1 : input_transition_time;
    }
    lu_table_template (del_2_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1( "1, 2" );
        index_2( "1, 2, 3" );
    }
    wire_load (Small) {
        fanout_length(2, 32.1136);
        fanout_length(1, 23.2746);
        capacitance : 1.42e-05;
    }
    cell (small_nand2) {
        area : 3.7536000000;
        leakage_power () {
            when : "A&B";
            value : 0.0011000000;
        }
        leakage_power () { when : "!A&B"; value : 0.0021000000; }
        pin (Y) {
            function : "(!A) | (!B)";
            direction : output;
            /* arcs from A */
            timing () {
                timing_type : combinational;
                timing_sense : negative_unate;
                related_pin : A;
                cell_rise (del_2_3) {
                    values("0.0202742000, 0.0455936000, 0.1049458000", "0.0571632000, 0.0942658000, 0.1538116000");
                    index_2("0.0005000000, 0.0100000000, 0.0500000000");
                    index_1("0.0100000000, 0.1500000000");
                }
            }
            internal_power () {
                fall_power (power_2_3) {
                    index_1("0.0100000000, 0.1500000000");
                    index_2("0.0005000000, 0.0100000000, 0.0500000000");
                    values( \
                        "-0.0020000000, -0.0030000000, -0.0050000000", \
                        "0.0010000000, 0.0020000000, 0.0030000000" \
                    );
                }
                related_pin : A;
                rise_power (power_2_3) {
                    index_1("0.0100000000, 0.1500000000");
                    index_2("0.0005000000, 0.0100000000, 0.0500000000");
                    values("0.0120000000, 0.0130000000, 0.0150000000", \
                           "0.0220000000, 0.0230000000, 0.0250000000");
                }
            }
            timing () {
                related_pin : B;
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise (del_2_3) {
                    index_1("0.0100000000, 0.1500000000");
                    index_2("0.0005000000, 0.0100000000, 0.0500000000");
                    values("0.0212742000, 0.0465936000, 0.1059458000", \
                        "0.0581632000, 0.0952658000, 0.1548116000");
                }
            }
        }
        pin (B) { direction : input; capacitance : 0.0024000000; }
        pin (A) { direction : input; capacitance : 0.0023000000; }
        pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
        pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    }
}
