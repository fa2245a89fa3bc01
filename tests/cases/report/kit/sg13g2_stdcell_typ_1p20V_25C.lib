/* A kit-like library for the tests of gripe report: one buffer, with the units below. */
library (kit_like_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 1234.5;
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
            "0.0497, 0.31", \
            "0.083, 0.35" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0527, 0.29", \
            "0.085, 0.33" \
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
          values ("0.0031, 0.0091", "0.0042, 0.0113");
        }
        fall_power (POWER_2x2) {
          values ("0.0052, 0.0097", "0.0063, 0.0124");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0023;
    }
  }
}
