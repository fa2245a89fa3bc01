/* Written by make lib (python3 -m gripe.spice.characterise --corner ss) from ngspice on the netlists of signoff extract; do not edit. */
library (gripe_ss) {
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
    index_2 ("2.0000, 10.0000, 30.0000");
  }
  cell (gripe_bias_1) {
    /* bias cell: no logic; sign-off's bias_mirror bench stands in */
    area : 362.8800;
    cell_leakage_power : 1714.970;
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
      capacitance : 6.8231;
    }
    pin (VB) {
      /* tail bias out; no timing */
      direction : output;
    }
  }
  cell (gripe_efbuf_1) {
    /* differential buffer; Y follows A, Y_N follows A_N */
    area : 642.8160;
    cell_leakage_power : 6240.161;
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
      capacitance : 2.6955;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.6955;
    }
    pin (VB) {
      /* tail bias from gripe_bias_1; no timing; capacitance at 1 GHz */
      direction : input;
      capacitance : 48.8554;
    }
    pin (Y) {
      direction : output;
      function : "A & !A_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00077, 0.00129, 0.00244", \
            "0.00108, 0.00165, 0.00299", \
            "0.00131, 0.00192, 0.00340" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00519, 0.00517, 0.00554", \
            "0.01536, 0.01536, 0.01540", \
            "0.04020, 0.04021, 0.04024" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00087, 0.00166, 0.00382", \
            "0.00114, 0.00182, 0.00370", \
            "0.00132, 0.00198, 0.00368" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00528, 0.00551, 0.00830", \
            "0.01540, 0.01545, 0.01581", \
            "0.04021, 0.04024, 0.04031" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00077, 0.00129, 0.00244", \
            "0.00108, 0.00165, 0.00299", \
            "0.00131, 0.00192, 0.00340" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00519, 0.00517, 0.00554", \
            "0.01536, 0.01536, 0.01540", \
            "0.04020, 0.04021, 0.04024" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00087, 0.00166, 0.00382", \
            "0.00114, 0.00182, 0.00370", \
            "0.00132, 0.00198, 0.00368" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00528, 0.00551, 0.00830", \
            "0.01540, 0.01545, 0.01581", \
            "0.04021, 0.04024, 0.04031" \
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
            "0.00077, 0.00129, 0.00244", \
            "0.00108, 0.00165, 0.00299", \
            "0.00131, 0.00192, 0.00340" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00519, 0.00517, 0.00554", \
            "0.01536, 0.01536, 0.01540", \
            "0.04020, 0.04021, 0.04024" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00087, 0.00166, 0.00382", \
            "0.00114, 0.00182, 0.00370", \
            "0.00132, 0.00198, 0.00368" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00528, 0.00551, 0.00830", \
            "0.01540, 0.01545, 0.01581", \
            "0.04021, 0.04024, 0.04031" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00077, 0.00129, 0.00244", \
            "0.00108, 0.00165, 0.00299", \
            "0.00131, 0.00192, 0.00340" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00519, 0.00517, 0.00554", \
            "0.01536, 0.01536, 0.01540", \
            "0.04020, 0.04021, 0.04024" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.00087, 0.00166, 0.00382", \
            "0.00114, 0.00182, 0.00370", \
            "0.00132, 0.00198, 0.00368" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00528, 0.00551, 0.00830", \
            "0.01540, 0.01545, 0.01581", \
            "0.04021, 0.04024, 0.04031" \
          );
        }
      }
    }
  }
  cell (gripe_chef_1) {
    /* differential buffer; Y follows A, Y_N follows A_N */
    area : 2550.5280;
    cell_leakage_power : 18584.556;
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
      capacitance : 25.5181;
    }
    pin (A_N) {
      direction : input;
      capacitance : 25.5214;
    }
    pin (VB) {
      /* tail bias from gripe_bias_1; no timing; capacitance at 1 GHz */
      direction : input;
      capacitance : 137.6866;
    }
    pin (Y) {
      direction : output;
      function : "A & !A_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00782, 0.00911, 0.01197", \
            "0.00824, 0.00958, 0.01248", \
            "0.00977, 0.01114, 0.01423" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00460, 0.00609, 0.01084", \
            "0.00781, 0.00882, 0.01268", \
            "0.01696, 0.01736, 0.01952" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.01137, 0.01245, 0.01475", \
            "0.01228, 0.01337, 0.01564", \
            "0.01258, 0.01396, 0.01678" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00308, 0.00415, 0.00721", \
            "0.00335, 0.00434, 0.00713", \
            "0.00652, 0.00747, 0.01025" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00782, 0.00911, 0.01197", \
            "0.00824, 0.00958, 0.01248", \
            "0.00977, 0.01114, 0.01423" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00460, 0.00609, 0.01084", \
            "0.00781, 0.00882, 0.01268", \
            "0.01696, 0.01736, 0.01952" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.01137, 0.01245, 0.01475", \
            "0.01228, 0.01337, 0.01564", \
            "0.01258, 0.01396, 0.01678" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00308, 0.00415, 0.00721", \
            "0.00335, 0.00434, 0.00713", \
            "0.00652, 0.00747, 0.01025" \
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
            "0.00782, 0.00911, 0.01197", \
            "0.00824, 0.00958, 0.01248", \
            "0.00977, 0.01115, 0.01423" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00460, 0.00609, 0.01084", \
            "0.00781, 0.00882, 0.01268", \
            "0.01696, 0.01736, 0.01953" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.01137, 0.01245, 0.01475", \
            "0.01228, 0.01337, 0.01564", \
            "0.01258, 0.01396, 0.01678" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00308, 0.00415, 0.00721", \
            "0.00335, 0.00434, 0.00713", \
            "0.00653, 0.00747, 0.01025" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.00782, 0.00911, 0.01197", \
            "0.00824, 0.00958, 0.01248", \
            "0.00977, 0.01115, 0.01423" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00460, 0.00609, 0.01084", \
            "0.00781, 0.00882, 0.01268", \
            "0.01696, 0.01736, 0.01953" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.01137, 0.01245, 0.01475", \
            "0.01228, 0.01337, 0.01564", \
            "0.01258, 0.01396, 0.01678" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00308, 0.00415, 0.00721", \
            "0.00335, 0.00434, 0.00713", \
            "0.00653, 0.00747, 0.01025" \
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
