/* test case of gripe report, written by gripe.views.liberty.write */
library (gripe_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  operating_conditions (gripe_tt) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : gripe_tt;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.00500, 0.01500, 0.04000");
    index_2 ("2.0000, 8.0000, 20.0000");
  }
  cell (gripe_bias_1) {
    area : 362.8800;
    cell_leakage_power : 3000.000;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (IREF) {
      direction : input;
      capacitance : 1.0000;
    }
    pin (VB) {
      direction : output;
    }
  }
  cell (gripe_efbuf_1) {
    area : 642.8160;
    cell_leakage_power : 6600.000;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 5.0000;
    }
    pin (A_N) {
      direction : input;
      capacitance : 5.0000;
    }
    pin (VB) {
      direction : input;
      capacitance : 1.0000;
    }
    pin (Y) {
      direction : output;
      function : "A & !A_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.01000, 0.01100, 0.01200", \
            "0.01300, 0.01400, 0.01500", \
            "0.01600, 0.01700, 0.02100" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.01200, 0.01300, 0.01400", \
            "0.01500, 0.01600, 0.01700", \
            "0.01800, 0.01900, 0.02000" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.01040, 0.01140, 0.01240", \
            "0.01340, 0.01440, 0.01540", \
            "0.01640, 0.01740, 0.01840" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01240, 0.01340, 0.01440", \
            "0.01540, 0.01640, 0.01740", \
            "0.01840, 0.01940, 0.02040" \
          );
        }
      }
    }
  }
  cell (gripe_chef_1) {
    area : 2550.5280;
    cell_leakage_power : 6600.000;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (A_N) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (VB) {
      direction : input;
      capacitance : 1.0000;
    }
    pin (Y) {
      direction : output;
      function : "A & !A_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.03000, 0.03100, 0.03200", \
            "0.03300, 0.03400, 0.03500", \
            "0.03600, 0.03700, 0.03800" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03200, 0.03300, 0.03400", \
            "0.03500, 0.03600, 0.03700", \
            "0.03800, 0.03900, 0.04000" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.03040, 0.03140, 0.03240", \
            "0.03340, 0.03440, 0.03540", \
            "0.03640, 0.03740, 0.03840" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.03240, 0.03340, 0.03440", \
            "0.03540, 0.03640, 0.03740", \
            "0.03840, 0.03940, 0.04040" \
          );
        }
      }
    }
  }
}
