/* Small hand-written library for the Liberty reader and writer tests.
   The numbers are made up. */
library ("cutab_small") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    nom_voltage : 1.8000000000;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_2_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    wire_load("Small") {
      capacitance : 1.42e-05;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
    }

    cell ("small_nand2") {
        leakage_power () {
            value : 0.0011000000;
            when : "A&B";
        }
        leakage_power () {
            value : 0.0021000000;
            when : "!A&B";
        }
        area : 3.7536000000;
        // power pins
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_3") {
                    index_1("0.0100000000, 0.1500000000");
                    index_2("0.0005000000, 0.0100000000, \
                             0.0500000000");
                    values("0.0120000000, 0.0130000000, 0.0150000000", \
                        "0.0220000000, 0.0230000000, 0.0250000000");
                }
                fall_power ("power_2_3") {
                    index_1("0.0100000000, 0.1500000000");
                    index_2("0.0005000000, 0.0100000000, 0.0500000000");
                    values("-0.0020000000, -0.0030000000, -0.0050000000", \
                        "0.0010000000, 0.0020000000, 0.0030000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.1500000000");
                    index_2("0.0005000000, 0.0100000000, 0.0500000000");
                    values("0.0202742000, 0.0455936000, 0.1049458000", \
                        "0.0571632000, 0.0942658000, 0.1538116000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.1500000000");
                    index_2("0.0005000000, 0.0100000000, 0.0500000000");
                    values("0.0212742000, 0.0465936000, 0.1059458000", \
                        "0.0581632000, 0.0952658000, 0.1548116000");
                }
            }
        }
    }

}
