/* Written by make lib (python3 -m gripe.spice.characterise --corner tt) from ngspice on the netlists of signoff extract; do not edit. */
library (gripe_tt) {
  /* Every signal port is its own pin; sign-off's configuration pairs A with A_N (legal = A ^ A_N). */
  /* Inputs are driven with the rule table's level pair; delays are timed from the pair's common 50 % point to 50 % of the output's settled swing, slews between 20 and 80 % of it. */
  /* cell_leakage_power is the standing power of the tails (supply and inputs, mean of both input states); a CML cell draws it whether it switches or not. */
  /* OpenSTA times A and A_N as independent nets and knows nothing of the swing: the timing holds for CML-to-CML paths only. */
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
    index_2 ("2.0000, 10.0000, 30.0000");
  }
  cell (gripe_bias_1) {
    /* bias cell: no logic; sign-off's bias_mirror bench stands in */
    area : 362.8800;
    cell_leakage_power : 1954.942;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (IREF) {
      /* 0.5 mA reference current in; no timing; capacitance at 100 GHz */
      direction : input;
      capacitance : 6.5370;
    }
    pin (VB) {
      /* tail bias out; no timing */
      direction : output;
    }
  }
  cell (gripe_efbuf_1) {
    /* differential buffer; Y follows A, Y_N follows A_N */
    area : 642.8160;
    cell_leakage_power : 6578.506;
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
      capacitance : 2.3145;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.3145;
    }
    pin (VB) {
      /* tail bias from gripe_bias_1; no timing; capacitance at 1 GHz */
      direction : input;
      capacitance : 42.7582;
    }
    pin (Y) {
      direction : output;
      function : "A & !A_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00061, 0.00103, 0.00197", \
            "0.00084, 0.00130, 0.00239", \
            "0.00097, 0.00146, 0.00265" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00517, 0.00514, 0.00531", \
            "0.01525, 0.01526, 0.01528", \
            "0.04008, 0.04009, 0.04010" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00069, 0.00133, 0.00331", \
            "0.00089, 0.00144, 0.00295", \
            "0.00099, 0.00151, 0.00287" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00524, 0.00538, 0.00766", \
            "0.01528, 0.01532, 0.01555", \
            "0.04009, 0.04011, 0.04015" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00061, 0.00103, 0.00197", \
            "0.00084, 0.00130, 0.00239", \
            "0.00097, 0.00146, 0.00265" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00517, 0.00514, 0.00531", \
            "0.01525, 0.01526, 0.01528", \
            "0.04008, 0.04009, 0.04010" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00069, 0.00133, 0.00331", \
            "0.00089, 0.00144, 0.00295", \
            "0.00099, 0.00151, 0.00287" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00524, 0.00538, 0.00766", \
            "0.01528, 0.01532, 0.01555", \
            "0.04009, 0.04011, 0.04015" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N & !A";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00061, 0.00103, 0.00197", \
            "0.00084, 0.00130, 0.00239", \
            "0.00097, 0.00146, 0.00265" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00517, 0.00514, 0.00531", \
            "0.01525, 0.01526, 0.01528", \
            "0.04008, 0.04009, 0.04010" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00069, 0.00133, 0.00331", \
            "0.00089, 0.00144, 0.00295", \
            "0.00099, 0.00151, 0.00287" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00524, 0.00538, 0.00766", \
            "0.01528, 0.01532, 0.01555", \
            "0.04009, 0.04011, 0.04015" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00061, 0.00103, 0.00197", \
            "0.00084, 0.00130, 0.00239", \
            "0.00097, 0.00146, 0.00265" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00517, 0.00514, 0.00531", \
            "0.01525, 0.01526, 0.01528", \
            "0.04008, 0.04009, 0.04010" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00069, 0.00133, 0.00331", \
            "0.00089, 0.00144, 0.00295", \
            "0.00099, 0.00151, 0.00287" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00524, 0.00538, 0.00766", \
            "0.01528, 0.01532, 0.01555", \
            "0.04009, 0.04011, 0.04015" \
          );
        }
      }
    }
  }
  cell (gripe_chef_1) {
    /* differential buffer; Y follows A, Y_N follows A_N */
    area : 2550.5280;
    cell_leakage_power : 19565.949;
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
      capacitance : 22.2006;
    }
    pin (A_N) {
      direction : input;
      capacitance : 22.1973;
    }
    pin (VB) {
      /* tail bias from gripe_bias_1; no timing; capacitance at 1 GHz */
      direction : input;
      capacitance : 122.1146;
    }
    pin (Y) {
      direction : output;
      function : "A & !A_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00588, 0.00706, 0.00963", \
            "0.00621, 0.00737, 0.00991", \
            "0.00786, 0.00906, 0.01168" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00371, 0.00504, 0.00937", \
            "0.00631, 0.00712, 0.01074", \
            "0.01326, 0.01368, 0.01574" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00945, 0.01037, 0.01235", \
            "0.01027, 0.01116, 0.01307", \
            "0.01110, 0.01221, 0.01444" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00225, 0.00324, 0.00604", \
            "0.00224, 0.00315, 0.00577", \
            "0.00363, 0.00458, 0.00713" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00588, 0.00706, 0.00963", \
            "0.00621, 0.00737, 0.00991", \
            "0.00786, 0.00906, 0.01168" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00371, 0.00504, 0.00937", \
            "0.00631, 0.00712, 0.01074", \
            "0.01326, 0.01368, 0.01574" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00945, 0.01037, 0.01235", \
            "0.01027, 0.01116, 0.01307", \
            "0.01110, 0.01221, 0.01444" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00225, 0.00324, 0.00604", \
            "0.00224, 0.00315, 0.00577", \
            "0.00363, 0.00458, 0.00713" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N & !A";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00588, 0.00705, 0.00962", \
            "0.00621, 0.00737, 0.00991", \
            "0.00786, 0.00906, 0.01168" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00371, 0.00504, 0.00937", \
            "0.00631, 0.00712, 0.01074", \
            "0.01327, 0.01368, 0.01574" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00945, 0.01037, 0.01236", \
            "0.01027, 0.01117, 0.01307", \
            "0.01110, 0.01221, 0.01443" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00225, 0.00324, 0.00604", \
            "0.00223, 0.00315, 0.00577", \
            "0.00362, 0.00458, 0.00713" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00588, 0.00705, 0.00962", \
            "0.00621, 0.00737, 0.00991", \
            "0.00786, 0.00906, 0.01168" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00371, 0.00504, 0.00937", \
            "0.00631, 0.00712, 0.01074", \
            "0.01327, 0.01368, 0.01574" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00945, 0.01037, 0.01236", \
            "0.01027, 0.01117, 0.01307", \
            "0.01110, 0.01221, 0.01443" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00225, 0.00324, 0.00604", \
            "0.00223, 0.00315, 0.00577", \
            "0.00362, 0.00458, 0.00713" \
          );
        }
      }
    }
  }
  cell (gripe_fill_1) {
    /* filler: rails, substrate ties and the VB rail */
    area : 5.1840;
    cell_leakage_power : 0.000;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      /* bias rail feed-through */
      direction : inout;
      capacitance : 0.0670;
    }
  }
  cell (gripe_fill_2) {
    /* filler: rails, substrate ties and the VB rail */
    area : 10.3680;
    cell_leakage_power : 0.000;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      /* bias rail feed-through */
      direction : inout;
      capacitance : 0.1030;
    }
  }
  cell (gripe_fill_4) {
    /* filler: rails, substrate ties and the VB rail */
    area : 20.7360;
    cell_leakage_power : 0.000;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      /* bias rail feed-through */
      direction : inout;
      capacitance : 0.1747;
    }
  }
  cell (gripe_fill_8) {
    /* filler: rails, substrate ties and the VB rail */
    area : 41.4720;
    cell_leakage_power : 0.000;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      /* bias rail feed-through */
      direction : inout;
      capacitance : 0.3181;
    }
  }
}
