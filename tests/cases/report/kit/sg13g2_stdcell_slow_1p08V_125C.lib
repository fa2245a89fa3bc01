/* A kit-like library for the tests of gripe report: one buffer, with the units below. */
library (kit_like_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 500");
    index_2 ("1, 100");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 500");
    index_2 ("1, 100");
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 2.5;
    leakage_power () {
      value : 9999;
      when : "!A&!X";
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ( \
            "74.5, 310", \
            "112, 352" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("18.6, 500");
          index_2 ("1, 100");
          values ( \
            "78.25, 290", \
            "115, 333" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!A";
        rise_power (POWER_2x2) {
          values ("0.9, 0.8", "0.7, 0.6");
        }
        fall_power (POWER_2x2) {
          values ("0.5, 0.4", "0.3, 0.2");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ("4.0, 9.5", "4.4, 11.7");
        }
        fall_power (POWER_2x2) {
          values ("6.5, 9.9", "6.7, 12.8");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0023;
    }
  }
}
