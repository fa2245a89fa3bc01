/* test case of gripe report, written by gripe.views.liberty.write */
library (gripe_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.135;
  nom_temperature : 125;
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
  voltage_map (VCC, 3.135);
  voltage_map (VEE, 0);
  operating_conditions (gripe_ss) {
    process : 1;
    temperature : 125;
    voltage : 3.135;
  }
  default_operating_conditions : gripe_ss;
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
    cell_leakage_power : 6240.000;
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
            "0.02000, 0.02100, 0.02200", \
            "0.02300, 0.02400, 0.02500", \
            "0.02600, 0.02700, 0.02800" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02200, 0.02300, 0.02400", \
            "0.02500, 0.02600, 0.02700", \
            "0.02800, 0.02900, 0.03000" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02040, 0.02140, 0.02240", \
            "0.02340, 0.02440, 0.02540", \
            "0.02640, 0.02740, 0.02840" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.02240, 0.02340, 0.02440", \
            "0.02540, 0.02640, 0.02740", \
            "0.02840, 0.02940, 0.03040" \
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
            "0.04000, 0.04100, 0.04200", \
            "0.04300, 0.04400, 0.04500", \
            "0.04600, 0.04700, 0.04800" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.04200, 0.04300, 0.04400", \
            "0.04500, 0.04600, 0.04700", \
            "0.04800, 0.04900, 0.05000" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.04040, 0.04140, 0.04240", \
            "0.04340, 0.04440, 0.04540", \
            "0.04640, 0.04740, 0.04840" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04240, 0.04340, 0.04440", \
            "0.04540, 0.04640, 0.04740", \
            "0.04840, 0.04940, 0.05040" \
          );
        }
      }
    }
  }
}
