/* Hand-made xor2_1 for report_power. The middle entry of every power table is at 0.0531329 ns and 0.0332277 pF. */
library (cutab_sta_power) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.002, 0.15");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0531329, 0.3");
    index_2 ("0.005, 0.0332277, 0.12");
  }
  cell (sky130_fd_sc_hd__xor2_1) {
    area : 8.7584;
    pin (A) {
      direction : input;
      capacitance : 0.0046;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0051;
    }
    pin (X) {
      direction : output;
      function : "(A&!B) | (!A&B)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.071, 0.92", "0.152, 1.04"); }
        rise_transition (delay_2x2) { values ("0.038, 1.31", "0.121, 1.36"); }
        cell_fall (delay_2x2) { values ("0.063, 0.58", "0.118, 0.69"); }
        fall_transition (delay_2x2) { values ("0.029, 0.61", "0.094, 0.66"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.083, 0.95", "0.167, 1.09"); }
        rise_transition (delay_2x2) { values ("0.041, 1.33", "0.127, 1.39"); }
        cell_fall (delay_2x2) { values ("0.068, 0.61", "0.126, 0.72"); }
        fall_transition (delay_2x2) { values ("0.031, 0.63", "0.098, 0.68"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.0114, 0.0127, 0.0152", \
                  "0.0109, 0.0123, 0.0149", \
                  "0.0131, 0.0142, 0.0171");
        }
        fall_power (power_3x3) {
          values ("-0.0036, -0.0041, -0.0052", \
                  "-0.0039, -0.0047, -0.0058", \
                  "-0.0021, -0.0027, -0.0037");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_3x3) {
          values ("0.0168, 0.0176, 0.0197", \
                  "0.0172, 0.0181, 0.0203", \
                  "0.0194, 0.0206, 0.0229");
        }
        fall_power (power_3x3) {
          values ("-0.0017, -0.0022, -0.0034", \
                  "-0.0024, -0.0029, -0.0043", \
                  "-0.0008, -0.0013, -0.0025");
        }
      }
    }
  }
}
