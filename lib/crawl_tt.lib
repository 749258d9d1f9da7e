/* crawl_tt.lib, written by the CRAWL characteriser (python3 -m charz crawl_inv_1 crawl_tap_1 crawl_fill_1); do not edit */
library (crawl_tt) {
  comment : "CRAWL thick-oxide cells at tt, 3.3 V, 25 C, mos_tt, from the netlists that signoff extract writes";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (tt_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : tt_3p30V_25C;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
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
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
  }
  cell (crawl_inv_1) {
    area : 9.6768;
    cell_leakage_power : 0.288119;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.0627386;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.513499;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00567623;
      rise_capacitance : 0.00567624;
      fall_capacitance : 0.00567621;
      max_transition : 2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0320397, 0.0386405, 0.057347, 0.0868844, 0.144237, 0.314019, 0.595984", \
            "0.0418648, 0.0478104, 0.0658591, 0.0953233, 0.153004, 0.323299, 0.605528", \
            "0.0527785, 0.0615126, 0.0830829, 0.111741, 0.168983, 0.339279, 0.621645", \
            "0.0697446, 0.0810243, 0.108677, 0.145321, 0.20357, 0.372675, 0.654662", \
            "0.107941, 0.124374, 0.16387, 0.215258, 0.296651, 0.478945, 0.758019", \
            "0.157405, 0.179546, 0.232595, 0.300862, 0.406789, 0.642457, 0.937773", \
            "0.239304, 0.26909, 0.340772, 0.432815, 0.574239, 0.880984, 1.26375" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.022727, 0.030666, 0.0545956, 0.0945006, 0.174314, 0.413774, 0.81287", \
            "0.0262342, 0.0326792, 0.054522, 0.0945008, 0.174323, 0.413775, 0.812879", \
            "0.0373786, 0.0444461, 0.0619915, 0.0966279, 0.174305, 0.413786, 0.812883", \
            "0.0511427, 0.0601045, 0.083435, 0.114299, 0.181682, 0.413818, 0.81287", \
            "0.0852496, 0.0980248, 0.128756, 0.170642, 0.240713, 0.436846, 0.813268", \
            "0.130801, 0.148499, 0.190083, 0.243075, 0.328643, 0.531261, 0.862252", \
            "0.204757, 0.22974, 0.288219, 0.361206, 0.471607, 0.720829, 1.05183" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0300011, 0.0357658, 0.0520981, 0.0779293, 0.128181, 0.277093, 0.524492", \
            "0.0373425, 0.0434222, 0.0592374, 0.0850351, 0.135511, 0.284775, 0.532352", \
            "0.0435014, 0.0519033, 0.0721945, 0.098688, 0.148824, 0.298014, 0.545633", \
            "0.0497918, 0.0607621, 0.0876411, 0.122765, 0.177593, 0.325758, 0.572926", \
            "0.0557475, 0.0717499, 0.110512, 0.16097, 0.240007, 0.414204, 0.658768", \
            "0.0516244, 0.0730306, 0.125034, 0.192264, 0.2966, 0.525287, 0.808166", \
            "0.0266233, 0.0554222, 0.125393, 0.21567, 0.35516, 0.657319, 1.02818" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0177496, 0.0243834, 0.0443479, 0.0776478, 0.144251, 0.344159, 0.677284", \
            "0.0216005, 0.0269041, 0.0446516, 0.0776256, 0.144261, 0.34415, 0.677287", \
            "0.0320473, 0.0384106, 0.053861, 0.081506, 0.144243, 0.344144, 0.677288", \
            "0.0469909, 0.0553084, 0.0757842, 0.103404, 0.156199, 0.344163, 0.677285", \
            "0.0828025, 0.0952909, 0.124897, 0.162725, 0.223657, 0.381004, 0.682471", \
            "0.13069, 0.148419, 0.18959, 0.240503, 0.318162, 0.495733, 0.755793", \
            "0.209955, 0.235344, 0.294412, 0.366137, 0.471855, 0.696413, 0.985744" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.043819, 0.0447539, 0.046499, 0.0478246, 0.0488192, 0.0495726, 0.0498399", \
            "0.0435917, 0.0439692, 0.0450542, 0.0463393, 0.0476761, 0.0489654, 0.0495066", \
            "0.0462512, 0.0460878, 0.0460426, 0.0464386, 0.0472827, 0.048543, 0.0492228", \
            "0.0534296, 0.0527373, 0.051381, 0.0502484, 0.0494663, 0.049302, 0.0495231", \
            "0.0776982, 0.0763033, 0.0730521, 0.0693323, 0.0647552, 0.0587004, 0.055275", \
            "0.120009, 0.118085, 0.113316, 0.107256, 0.098871, 0.0849717, 0.0742104", \
            "0.206096, 0.203631, 0.197316, 0.188852, 0.175953, 0.151368, 0.128423" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "-0.0172195, -0.0163785, -0.0148151, -0.0136437, -0.0127827, -0.0121436, -0.0119077", \
            "-0.0175196, -0.0170857, -0.0159832, -0.0148049, -0.0136578, -0.0126013, -0.012159", \
            "-0.0151385, -0.0151974, -0.015047, -0.0145554, -0.013782, -0.0127942, -0.0122934", \
            "-0.00815093, -0.00874797, -0.00990426, -0.0108177, -0.0114301, -0.0116909, -0.0116989", \
            "0.0160726, 0.0148012, 0.011765, 0.00821264, 0.00386407, -0.00182468, -0.00528132", \
            "0.0584569, 0.0567065, 0.0522812, 0.0465317, 0.0383018, 0.0246787, 0.0142692", \
            "0.144694, 0.142476, 0.136693, 0.12875, 0.116309, 0.0919429, 0.0692832" \
          );
        }
      }
    }
  }
  cell (crawl_tap_1) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (crawl_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
