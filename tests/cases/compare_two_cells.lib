library (compare_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1;
  operating_conditions (tc_1p00V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1;
  }
  default_operating_conditions : tc_1p00V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (left) {
    area : 8.0;
    cell_leakage_power : 0.005;
    leakage_power () {
      when : "!A&!B";
      value : 0.002;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.009;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.006;
    }
    leakage_power () {
      when : "A&B";
      value : 0.003;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.3276, 0.364, 0.4004", \
            "0.468, 0.52, 0.572", \
            "0.6084, 0.676, 0.7436" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.2772, 0.308, 0.3388", \
            "0.396, 0.44, 0.484", \
            "0.5148, 0.572, 0.6292" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.2079, 0.231, 0.2541", \
            "0.297, 0.33, 0.363", \
            "0.3861, 0.429, 0.4719" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.1323, 0.147, 0.1617", \
            "0.189, 0.21, 0.231", \
            "0.2457, 0.273, 0.3003" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.2961, 0.329, 0.3619", \
            "0.423, 0.47, 0.517", \
            "0.5499, 0.611, 0.6721" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.2394, 0.266, 0.2926", \
            "0.342, 0.38, 0.418", \
            "0.4446, 0.494, 0.5434" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.2583, 0.287, 0.3157", \
            "0.369, 0.41, 0.451", \
            "0.4797, 0.533, 0.5863" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.1827, 0.203, 0.2233", \
            "0.261, 0.29, 0.319", \
            "0.3393, 0.377, 0.4147" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000441, 0.00049, 0.000539", \
            "0.00063, 0.0007, 0.00077", \
            "0.000819, 0.00091, 0.001001" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000126, 0.00014, 0.000154", \
            "0.00018, 0.0002, 0.00022", \
            "0.000234, 0.00026, 0.000286" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000315, 0.00035, 0.000385", \
            "0.00045, 0.0005, 0.00055", \
            "0.000585, 0.00065, 0.000715" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000378, 0.00042, 0.000462", \
            "0.00054, 0.0006, 0.00066", \
            "0.000702, 0.00078, 0.000858" \
          );
        }
      }
    }
  }
  cell (right) {
    area : 6.5;
    cell_leakage_power : 0.004;
    leakage_power () {
      when : "!A&!B";
      value : 0.008;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.001;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.004;
    }
    leakage_power () {
      when : "A&B";
      value : 0.003;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.3843, 0.427, 0.4697", \
            "0.549, 0.61, 0.671", \
            "0.7137, 0.793, 0.8723" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.2205, 0.245, 0.2695", \
            "0.315, 0.35, 0.385", \
            "0.4095, 0.455, 0.5005" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.4536, 0.504, 0.5544", \
            "0.648, 0.72, 0.792", \
            "0.8424, 0.936, 1.0296" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.3654, 0.406, 0.4466", \
            "0.522, 0.58, 0.638", \
            "0.6786, 0.754, 0.8294" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.4158, 0.462, 0.5082", \
            "0.594, 0.66, 0.726", \
            "0.7722, 0.858, 0.9438" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.2457, 0.273, 0.3003", \
            "0.351, 0.39, 0.429", \
            "0.4563, 0.507, 0.5577" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.4032, 0.448, 0.4928", \
            "0.576, 0.64, 0.704", \
            "0.7488, 0.832, 0.9152" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.3213, 0.357, 0.3927", \
            "0.459, 0.51, 0.561", \
            "0.5967, 0.663, 0.7293" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000252, 0.00028, 0.000308", \
            "0.00036, 0.0004, 0.00044", \
            "0.000468, 0.00052, 0.000572" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000567, 0.00063, 0.000693", \
            "0.00081, 0.0009, 0.00099", \
            "0.001053, 0.00117, 0.001287" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000504, 0.00056, 0.000616", \
            "0.00072, 0.0008, 0.00088", \
            "0.000936, 0.00104, 0.001144" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ( \
            "0.000189, 0.00021, 0.000231", \
            "0.00027, 0.0003, 0.00033", \
            "0.000351, 0.00039, 0.000429" \
          );
        }
      }
    }
  }
}
