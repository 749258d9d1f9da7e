/* crawl_tt.lib, written by the CRAWL characteriser (python3 -m charz crawl_bsinv_1 crawl_inv_1 crawl_buf_1 crawl_tie_1 crawl_dly4_1 crawl_dff_1 crawl_tap_1 crawl_fill_1); do not edit */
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
  voltage_map (VBH, 2.1615);
  voltage_map (VBL, 1.1385);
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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.02, 0.2, 2");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.2, 2");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
  }
  cell (crawl_bsinv_1) {
    area : 941.069;
    cell_leakage_power : 0.0369322;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VBH) {
      pg_type : primary_power;
      voltage_name : VBH;
    }
    pg_pin (VBL) {
      pg_type : primary_ground;
      voltage_name : VBL;
    }
    leakage_power () {
      when : "!A";
      value : 0.0407624;
    }
    leakage_power () {
      when : "A";
      value : 0.033102;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0120666;
      rise_capacitance : 0.0120621;
      fall_capacitance : 0.0120712;
      max_transition : 2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VBH;
      related_ground_pin : VBL;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "2.48321, 2.5297, 2.64414, 2.79736, 3.05442, 3.74435, 4.87286", \
            "2.50224, 2.54869, 2.66315, 2.81634, 3.07339, 3.76327, 4.89173", \
            "2.53378, 2.58019, 2.69466, 2.84783, 3.10483, 3.79466, 4.9231", \
            "2.5966, 2.64299, 2.75744, 2.91054, 3.16745, 3.85718, 4.98558", \
            "2.78389, 2.83022, 2.9445, 3.09747, 3.35427, 4.04375, 5.17192", \
            "3.0925, 3.13885, 3.25305, 3.40587, 3.66248, 4.35187, 5.47995", \
            "3.70441, 3.75061, 3.8647, 4.01742, 4.27387, 4.96308, 6.09098" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.205798, 0.245758, 0.349403, 0.499373, 0.788535, 1.70216, 3.30824", \
            "0.206046, 0.246221, 0.349088, 0.499309, 0.788346, 1.70223, 3.30829", \
            "0.205869, 0.245634, 0.349121, 0.499132, 0.788378, 1.70199, 3.30816", \
            "0.205852, 0.245837, 0.349017, 0.498971, 0.788589, 1.70192, 3.30787", \
            "0.205399, 0.245141, 0.347896, 0.499107, 0.788109, 1.70166, 3.30781", \
            "0.204734, 0.245097, 0.348345, 0.49832, 0.787942, 1.70167, 3.30729", \
            "0.205318, 0.246214, 0.348056, 0.498463, 0.78825, 1.70259, 3.3071" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "1.51806, 1.54048, 1.59896, 1.68309, 1.83336, 2.25183, 2.9337", \
            "1.53472, 1.55712, 1.61556, 1.69969, 1.84992, 2.26833, 2.95015", \
            "1.56238, 1.58471, 1.64316, 1.72731, 1.87747, 2.29578, 2.97748", \
            "1.61785, 1.64026, 1.69862, 1.78262, 1.93271, 2.35085, 3.03237", \
            "1.78563, 1.80783, 1.86599, 1.94976, 2.09959, 2.51743, 3.19875", \
            "2.06516, 2.08731, 2.14517, 2.22874, 2.3784, 2.79607, 3.47728", \
            "2.61418, 2.63623, 2.69393, 2.77731, 2.92682, 3.34455, 4.02584" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.107364, 0.13069, 0.194783, 0.293045, 0.486573, 1.07885, 2.085", \
            "0.107498, 0.130334, 0.194579, 0.293119, 0.486293, 1.07873, 2.08487", \
            "0.10708, 0.130752, 0.194658, 0.293029, 0.486211, 1.07853, 2.08455", \
            "0.10679, 0.130219, 0.194617, 0.292856, 0.485905, 1.07834, 2.08414", \
            "0.106542, 0.129879, 0.194039, 0.292317, 0.485641, 1.07785, 2.08357", \
            "0.106436, 0.129755, 0.19317, 0.291808, 0.48504, 1.07764, 2.08367", \
            "0.105685, 0.12902, 0.193211, 0.291852, 0.485212, 1.07901, 2.08416" \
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
            "0.620604, 0.620614, 0.620617, 0.620592, 0.620544, 0.620484, 0.620455", \
            "0.620556, 0.620567, 0.620569, 0.620544, 0.620495, 0.620436, 0.620408", \
            "0.620467, 0.620477, 0.620481, 0.620455, 0.620405, 0.620346, 0.620316", \
            "0.62027, 0.620282, 0.620285, 0.620261, 0.620212, 0.620148, 0.620121", \
            "0.619681, 0.619694, 0.619698, 0.619673, 0.619622, 0.619556, 0.619529", \
            "0.618658, 0.618672, 0.61868, 0.618653, 0.618602, 0.618528, 0.618511", \
            "0.616768, 0.616782, 0.616789, 0.616765, 0.616706, 0.616628, 0.61663" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.518395, 0.518376, 0.518341, 0.518311, 0.518285, 0.518263, 0.518258", \
            "0.518464, 0.518446, 0.51841, 0.518381, 0.518355, 0.518333, 0.518329", \
            "0.51857, 0.518551, 0.518517, 0.518485, 0.51846, 0.518437, 0.518433", \
            "0.518726, 0.518709, 0.518673, 0.518643, 0.518616, 0.518594, 0.518589", \
            "0.518861, 0.518842, 0.518805, 0.518775, 0.518746, 0.518723, 0.518722", \
            "0.518728, 0.51871, 0.518672, 0.518639, 0.518608, 0.518587, 0.518587", \
            "0.518383, 0.518365, 0.518325, 0.518287, 0.518257, 0.518256, 0.518232" \
          );
        }
      }
    }
  }
  cell (crawl_inv_1) {
    area : 9.6768;
    cell_leakage_power : 0.288122;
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
      value : 0.513505;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00567811;
      rise_capacitance : 0.005678;
      fall_capacitance : 0.00567821;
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
            "0.0322355, 0.0388307, 0.0575251, 0.0870546, 0.144407, 0.314191, 0.596157", \
            "0.0420291, 0.0479813, 0.0660345, 0.0954977, 0.153177, 0.323469, 0.6057", \
            "0.0530466, 0.0617486, 0.0832689, 0.111919, 0.16915, 0.33945, 0.621812", \
            "0.0700829, 0.0813308, 0.108912, 0.145512, 0.203738, 0.372842, 0.654828", \
            "0.108458, 0.124814, 0.164194, 0.215509, 0.296872, 0.479083, 0.758186", \
            "0.158134, 0.180124, 0.233061, 0.301192, 0.407034, 0.642656, 0.937938", \
            "0.240212, 0.269814, 0.341391, 0.433243, 0.57461, 0.881224, 1.26394" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.022942, 0.0308876, 0.0548202, 0.0947192, 0.174525, 0.413989, 0.813082", \
            "0.0263838, 0.0328764, 0.0547482, 0.0947381, 0.174541, 0.413996, 0.813093", \
            "0.0375835, 0.0445918, 0.0621344, 0.0968455, 0.174532, 0.413987, 0.813084", \
            "0.0513052, 0.0603913, 0.0835585, 0.114478, 0.181817, 0.414043, 0.813124", \
            "0.0858817, 0.0984205, 0.12913, 0.170955, 0.240841, 0.437019, 0.81345", \
            "0.13147, 0.148527, 0.190178, 0.243581, 0.328778, 0.531387, 0.862462", \
            "0.20601, 0.230484, 0.288863, 0.361696, 0.471818, 0.721013, 1.05205" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0301708, 0.0359376, 0.0522551, 0.0780832, 0.128331, 0.277243, 0.524642", \
            "0.0375406, 0.0435751, 0.0593902, 0.085185, 0.135663, 0.284926, 0.532502", \
            "0.0437627, 0.052132, 0.0723711, 0.0988311, 0.148975, 0.298162, 0.545783", \
            "0.0501241, 0.0610579, 0.0878632, 0.122948, 0.177737, 0.325901, 0.573076", \
            "0.0561997, 0.0721109, 0.110839, 0.161224, 0.240214, 0.414352, 0.658916", \
            "0.0522647, 0.0735912, 0.125465, 0.192606, 0.296866, 0.525472, 0.808309", \
            "0.0275082, 0.0561945, 0.125939, 0.216119, 0.355517, 0.657568, 1.02836" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.017946, 0.0245691, 0.0445206, 0.0778244, 0.144456, 0.344341, 0.677468", \
            "0.0217646, 0.027004, 0.0448043, 0.0778091, 0.144446, 0.344319, 0.677473", \
            "0.0321928, 0.0385587, 0.0540053, 0.0816808, 0.14442, 0.344326, 0.677471", \
            "0.0471291, 0.0555271, 0.0759683, 0.10352, 0.156357, 0.344356, 0.677472", \
            "0.0832177, 0.0957424, 0.125105, 0.16287, 0.223821, 0.381152, 0.682635", \
            "0.13109, 0.148848, 0.189917, 0.240759, 0.318329, 0.495864, 0.755954", \
            "0.210639, 0.236084, 0.294844, 0.366538, 0.472035, 0.696563, 0.985878" \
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
            "0.0440444, 0.0449737, 0.0467092, 0.0480298, 0.0490222, 0.0497739, 0.0500445", \
            "0.0437956, 0.0441741, 0.0452592, 0.0465422, 0.0478774, 0.0491667, 0.0497079", \
            "0.0464389, 0.0462789, 0.0462386, 0.0466373, 0.0474824, 0.0487443, 0.0494241", \
            "0.0536016, 0.0529142, 0.0515661, 0.0504392, 0.0496614, 0.0495, 0.0497244", \
            "0.077851, 0.0764617, 0.0732214, 0.0695102, 0.0649414, 0.0588951, 0.055473", \
            "0.120136, 0.11822, 0.113464, 0.107417, 0.099034, 0.0851499, 0.0743952", \
            "0.206218, 0.203762, 0.197468, 0.188993, 0.176114, 0.151546, 0.128611" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "-0.0170832, -0.0162474, -0.0146927, -0.0135259, -0.0126668, -0.0120281, -0.0117923", \
            "-0.0173986, -0.0169646, -0.0158639, -0.0146879, -0.0135423, -0.0124863, -0.0120438", \
            "-0.0150323, -0.0150885, -0.0149344, -0.0144415, -0.0136677, -0.0126795, -0.0121782", \
            "-0.00806121, -0.00865402, -0.00980305, -0.0107112, -0.01132, -0.0115782, -0.011585", \
            "0.0161431, 0.0148765, 0.0118493, 0.00830514, 0.00396439, -0.00171687, -0.00517018", \
            "0.0585149, 0.0567696, 0.0523538, 0.0466128, 0.0383922, 0.0247802, 0.0143765", \
            "0.144737, 0.142525, 0.136752, 0.128818, 0.116386, 0.092034, 0.0693828" \
          );
        }
      }
    }
  }
  cell (crawl_buf_1) {
    area : 14.5152;
    cell_leakage_power : 0.513874;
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
      value : 0.562962;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.464786;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00480086;
      rise_capacitance : 0.00480073;
      fall_capacitance : 0.004801;
      max_transition : 2;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.109103, 0.117083, 0.137967, 0.168993, 0.227369, 0.397932, 0.680209", \
            "0.116003, 0.123958, 0.144762, 0.175719, 0.234087, 0.404701, 0.687006", \
            "0.129809, 0.137691, 0.158281, 0.189053, 0.247346, 0.41808, 0.700498", \
            "0.154043, 0.162153, 0.183038, 0.213643, 0.271677, 0.442338, 0.72488", \
            "0.194738, 0.203789, 0.22623, 0.257814, 0.316133, 0.487204, 0.769623", \
            "0.230758, 0.240894, 0.265824, 0.299581, 0.35909, 0.530195, 0.813327", \
            "0.262859, 0.2745, 0.302828, 0.340625, 0.403875, 0.578908, 0.864739" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0318351, 0.0391924, 0.0611308, 0.0989571, 0.177174, 0.415993, 0.815103", \
            "0.0318431, 0.0391627, 0.0611601, 0.0989891, 0.177186, 0.416004, 0.815107", \
            "0.0319911, 0.0393751, 0.061317, 0.0990579, 0.177243, 0.416, 0.815116", \
            "0.0349701, 0.0422848, 0.0634925, 0.100269, 0.177571, 0.416017, 0.815158", \
            "0.0420033, 0.0496084, 0.0704918, 0.105654, 0.180976, 0.417402, 0.815392", \
            "0.050546, 0.0588225, 0.080632, 0.114782, 0.187113, 0.420394, 0.817402", \
            "0.0638251, 0.0726777, 0.0961167, 0.130961, 0.201309, 0.431128, 0.825067" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.112983, 0.121005, 0.141182, 0.169895, 0.221999, 0.371758, 0.619398", \
            "0.121213, 0.129185, 0.149272, 0.177934, 0.230038, 0.379832, 0.627494", \
            "0.137809, 0.145705, 0.165632, 0.194191, 0.246289, 0.396176, 0.643908", \
            "0.169868, 0.177967, 0.198001, 0.226444, 0.2784, 0.428226, 0.675995", \
            "0.236468, 0.245368, 0.267415, 0.297398, 0.35038, 0.500937, 0.748498", \
            "0.318383, 0.328356, 0.352718, 0.385266, 0.439988, 0.590701, 0.839109", \
            "0.443881, 0.455387, 0.483218, 0.519942, 0.579531, 0.734939, 0.985022" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0294048, 0.0360147, 0.0545033, 0.0853326, 0.149012, 0.346586, 0.679433", \
            "0.0294147, 0.0360379, 0.0545547, 0.085361, 0.149028, 0.346597, 0.67944", \
            "0.0295174, 0.0361109, 0.0547424, 0.0854941, 0.149088, 0.346587, 0.679439", \
            "0.0323755, 0.0389132, 0.056756, 0.0866956, 0.149632, 0.346648, 0.679441", \
            "0.0396245, 0.0466216, 0.0650038, 0.0938403, 0.154602, 0.348499, 0.679674", \
            "0.0491523, 0.0567511, 0.0760217, 0.104294, 0.161803, 0.351722, 0.6819", \
            "0.0634474, 0.0721713, 0.0932481, 0.122841, 0.179083, 0.36332, 0.688611" \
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
            "0.0326621, 0.032903, 0.0338441, 0.0351206, 0.0364673, 0.037686, 0.0381546", \
            "0.0315945, 0.03181, 0.0326687, 0.0338748, 0.035215, 0.0364881, 0.036993", \
            "0.0321832, 0.032311, 0.0329337, 0.0339369, 0.0352196, 0.0366267, 0.0372471", \
            "0.0370818, 0.0369382, 0.0369768, 0.0374514, 0.0383777, 0.0397617, 0.0405108", \
            "0.0565006, 0.0559333, 0.0550767, 0.0546041, 0.0545883, 0.0552849, 0.0560109", \
            "0.091939, 0.0908873, 0.0891419, 0.0877117, 0.0865022, 0.0860244, 0.0862059", \
            "0.164298, 0.162599, 0.159538, 0.156898, 0.15415, 0.151463, 0.150447" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0851647, 0.0853535, 0.0861214, 0.0871177, 0.0881347, 0.0890475, 0.0894099", \
            "0.0838494, 0.0839916, 0.0846641, 0.0856099, 0.0866356, 0.0875975, 0.0879879", \
            "0.0842308, 0.0842922, 0.0847777, 0.0855964, 0.0866191, 0.0877054, 0.0881819", \
            "0.0891469, 0.0889505, 0.0888934, 0.0892429, 0.0899626, 0.0910028, 0.0915486", \
            "0.10847, 0.10783, 0.106853, 0.106284, 0.106133, 0.10656, 0.107012", \
            "0.143685, 0.14261, 0.140676, 0.139117, 0.137829, 0.13701, 0.136969", \
            "0.215753, 0.214191, 0.21101, 0.208108, 0.205187, 0.202157, 0.200886" \
          );
        }
      }
    }
  }
  cell (crawl_tie_1) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (crawl_dly4_1) {
    area : 45.9648;
    cell_leakage_power : 0.556974;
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
      value : 0.6973;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.416649;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00273267;
      rise_capacitance : 0.00273255;
      fall_capacitance : 0.00273279;
      max_transition : 2;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "2.25854, 2.27393, 2.31168, 2.36198, 2.44484, 2.64844, 2.94708", \
            "2.26599, 2.28142, 2.31915, 2.36945, 2.45231, 2.65592, 2.95456", \
            "2.27857, 2.29399, 2.33175, 2.38204, 2.4649, 2.6685, 2.96714", \
            "2.30313, 2.31855, 2.35631, 2.40659, 2.48945, 2.69305, 2.9917", \
            "2.36308, 2.37848, 2.41624, 2.46653, 2.54939, 2.75301, 3.05165", \
            "2.42059, 2.43606, 2.4738, 2.52411, 2.60697, 2.81059, 3.10925", \
            "2.46705, 2.4825, 2.52025, 2.57055, 2.65342, 2.85706, 3.15576" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0961783, 0.108426, 0.139145, 0.182888, 0.26252, 0.486491, 0.863337", \
            "0.096133, 0.108367, 0.139017, 0.182838, 0.262575, 0.4865, 0.863345", \
            "0.0961072, 0.10828, 0.139003, 0.18278, 0.262605, 0.486512, 0.863365", \
            "0.0961484, 0.108317, 0.138996, 0.182775, 0.262582, 0.486599, 0.863348", \
            "0.0962769, 0.108382, 0.13906, 0.182943, 0.262666, 0.486551, 0.863409", \
            "0.0962568, 0.108451, 0.139166, 0.182878, 0.262708, 0.486591, 0.863372", \
            "0.096265, 0.108487, 0.139141, 0.182978, 0.26262, 0.486676, 0.863664" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "2.17199, 2.18879, 2.2303, 2.28578, 2.37605, 2.59093, 2.88695", \
            "2.17876, 2.19561, 2.23708, 2.29257, 2.38284, 2.59773, 2.89375", \
            "2.1924, 2.20922, 2.25074, 2.30621, 2.39648, 2.61136, 2.90737", \
            "2.2241, 2.24091, 2.28241, 2.33787, 2.42815, 2.64303, 2.93904", \
            "2.33046, 2.34726, 2.38881, 2.44428, 2.53454, 2.74943, 3.04546", \
            "2.5095, 2.52633, 2.56782, 2.62329, 2.71357, 2.92846, 3.22449", \
            "2.82541, 2.84217, 2.88371, 2.93919, 3.02946, 3.24435, 3.54038" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.117609, 0.131733, 0.165832, 0.211543, 0.288049, 0.488225, 0.799678", \
            "0.117592, 0.131681, 0.165928, 0.21135, 0.288018, 0.488223, 0.799646", \
            "0.117531, 0.13143, 0.165707, 0.211377, 0.288027, 0.488203, 0.799655", \
            "0.117484, 0.131497, 0.165666, 0.211335, 0.288084, 0.488231, 0.799655", \
            "0.117477, 0.131509, 0.165684, 0.21138, 0.288083, 0.488235, 0.799663", \
            "0.117647, 0.131721, 0.165758, 0.211371, 0.288061, 0.488397, 0.799695", \
            "0.117554, 0.131725, 0.165935, 0.21158, 0.288134, 0.488368, 0.799801" \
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
            "0.245145, 0.242561, 0.236636, 0.230475, 0.224354, 0.217249, 0.213378", \
            "0.24493, 0.242346, 0.236422, 0.230261, 0.224139, 0.217034, 0.213164", \
            "0.244871, 0.242286, 0.236363, 0.230201, 0.22408, 0.216975, 0.213104", \
            "0.245207, 0.242623, 0.236697, 0.230535, 0.224413, 0.217308, 0.213437", \
            "0.247967, 0.245383, 0.239457, 0.233294, 0.227172, 0.22007, 0.21619", \
            "0.256028, 0.253445, 0.247519, 0.241352, 0.235231, 0.228119, 0.224205", \
            "0.276754, 0.274169, 0.268241, 0.262073, 0.255925, 0.248691, 0.244936" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.287524, 0.285088, 0.279218, 0.272197, 0.263403, 0.252274, 0.245614", \
            "0.286864, 0.284427, 0.278557, 0.271537, 0.262744, 0.251614, 0.244952", \
            "0.28633, 0.283894, 0.278024, 0.271004, 0.26221, 0.251077, 0.244413", \
            "0.286306, 0.283869, 0.277999, 0.270977, 0.262182, 0.251049, 0.244387", \
            "0.28922, 0.286783, 0.280912, 0.27389, 0.265095, 0.253964, 0.247305", \
            "0.297343, 0.294905, 0.289035, 0.282013, 0.273219, 0.262089, 0.255429", \
            "0.317531, 0.315094, 0.309223, 0.3022, 0.293403, 0.282266, 0.275595" \
          );
        }
      }
    }
  }
  cell (crawl_dff_1) {
    area : 67.7376;
    cell_leakage_power : 0.990436;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!CLK&!D&!IQ";
      value : 1.12328;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&IQ";
      value : 1.04665;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&!IQ";
      value : 1.23693;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&IQ";
      value : 0.833781;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&!IQ";
      value : 0.97174;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&IQ";
      value : 0.90374;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&!IQ";
      value : 0.988841;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&IQ";
      value : 0.818518;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00275853;
      rise_capacitance : 0.00279921;
      fall_capacitance : 0.00271785;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "0.441374, 0.472005, 1.96061" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "0.536165, 0.572917, 1.99772" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "0.112004, 0.111379, 0.111466, 0.111845, 0.117656, 0.131779, 0.162713" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "0.149279, 0.148898, 0.148629, 0.149104, 0.154564, 0.168531, 0.199858" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00263585;
      rise_capacitance : 0.00264068;
      fall_capacitance : 0.00263102;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.160156, 0.111914, 0.00130208", \
            "0.184245, 0.138997, 0.015625", \
            "0.318392, 0.269531, 0.127279" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.0164063, -0.0360352, -0.303353", \
            "0.0461589, -0.0078125, -0.277344", \
            "0.417871, 0.373698, 0.0611979" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "-0.0792969, -0.0428711, 0.0360026", \
            "-0.102051, -0.0673828, 0.0234375", \
            "-0.20026, -0.152344, -0.070638" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.148307, 0.193848, 0.433919", \
            "0.124805, 0.172526, 0.414062", \
            "-0.0386068, 0.00390625, 0.278646" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.733414, 0.750196, 0.79255, 0.852987, 0.965567, 1.29547, 1.84438", \
            "0.740776, 0.75755, 0.799956, 0.86049, 0.972958, 1.30293, 1.85121", \
            "0.753684, 0.770572, 0.813, 0.873432, 0.985702, 1.31598, 1.86452", \
            "0.780564, 0.797515, 0.839821, 0.900443, 1.01263, 1.3435, 1.89222", \
            "0.860695, 0.877745, 0.920313, 0.980996, 1.09319, 1.42405, 1.97229", \
            "0.957383, 0.97428, 1.01679, 1.07732, 1.18963, 1.52035, 2.06874", \
            "1.06839, 1.08546, 1.12789, 1.18848, 1.30082, 1.63142, 2.18045" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0639734, 0.0788022, 0.120855, 0.191086, 0.3394, 0.803299, 1.58282", \
            "0.0639036, 0.078975, 0.120906, 0.191081, 0.339379, 0.803213, 1.58319", \
            "0.0638414, 0.0789638, 0.120778, 0.190794, 0.339086, 0.803041, 1.58301", \
            "0.0642851, 0.0790282, 0.120881, 0.191124, 0.338196, 0.800555, 1.57889", \
            "0.0639891, 0.0788125, 0.120825, 0.191134, 0.33898, 0.800916, 1.58253", \
            "0.064597, 0.0788631, 0.121201, 0.191166, 0.338013, 0.801942, 1.58271", \
            "0.0644405, 0.0795089, 0.120991, 0.191358, 0.338992, 0.800065, 1.57541" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.827214, 0.843469, 0.883632, 0.937649, 1.02926, 1.27514, 1.67709", \
            "0.834559, 0.85113, 0.891277, 0.945234, 1.03659, 1.28272, 1.68369", \
            "0.847608, 0.864189, 0.904138, 0.957861, 1.04963, 1.2955, 1.6975", \
            "0.874637, 0.891007, 0.9312, 0.985224, 1.07673, 1.3228, 1.72478", \
            "0.953655, 0.970238, 1.0104, 1.06414, 1.15555, 1.40187, 1.80329", \
            "1.04335, 1.05985, 1.09987, 1.1538, 1.24526, 1.49179, 1.89312", \
            "1.14527, 1.16127, 1.20138, 1.25527, 1.34673, 1.59287, 1.99385" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0623391, 0.0751708, 0.10799, 0.157094, 0.255467, 0.565133, 1.10243", \
            "0.0627449, 0.0747997, 0.108002, 0.15711, 0.255462, 0.565213, 1.10058", \
            "0.0622212, 0.0749165, 0.108038, 0.157483, 0.255506, 0.565269, 1.10262", \
            "0.0623857, 0.0750289, 0.107996, 0.1576, 0.255499, 0.565115, 1.10262", \
            "0.062748, 0.0750306, 0.107585, 0.157106, 0.255005, 0.564458, 1.10241", \
            "0.0627533, 0.0752308, 0.108028, 0.15707, 0.255204, 0.56447, 1.1025", \
            "0.0626654, 0.0748599, 0.107946, 0.157346, 0.255566, 0.563926, 1.1019" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0983611, 0.098732, 0.0980668, 0.0974761, 0.0969061, 0.0959228, 0.0947711", \
            "0.0981229, 0.0982813, 0.0976285, 0.0970995, 0.096557, 0.0955505, 0.0942965", \
            "0.0979559, 0.0974728, 0.0968375, 0.0962854, 0.0955954, 0.0944239, 0.0935098", \
            "0.0983004, 0.0978358, 0.0971533, 0.0966745, 0.0960712, 0.0951473, 0.0939362", \
            "0.0987631, 0.0984439, 0.0977513, 0.0971177, 0.0967316, 0.0957515, 0.0942566", \
            "0.100212, 0.099695, 0.0991657, 0.0986274, 0.0980499, 0.0970929, 0.095829", \
            "0.104591, 0.104119, 0.103376, 0.102768, 0.102488, 0.100488, 0.0997026" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.108297, 0.107804, 0.106813, 0.10604, 0.105562, 0.105205, 0.104627", \
            "0.108511, 0.107724, 0.107104, 0.10669, 0.106025, 0.105298, 0.105091", \
            "0.108532, 0.107704, 0.106867, 0.106357, 0.106355, 0.105444, 0.105168", \
            "0.1086, 0.107971, 0.107189, 0.106706, 0.106314, 0.105595, 0.105323", \
            "0.109376, 0.108821, 0.107961, 0.107528, 0.107054, 0.106361, 0.106012", \
            "0.110273, 0.109571, 0.108725, 0.108292, 0.107852, 0.107326, 0.106965", \
            "0.112811, 0.112129, 0.111388, 0.11066, 0.11045, 0.109708, 0.109344" \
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
