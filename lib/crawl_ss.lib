/* crawl_ss.lib, written by the CRAWL characteriser (python3 -m charz crawl_bsinv_1 crawl_inv_1 crawl_buf_1 crawl_tie_1 crawl_dly4_1 crawl_dff_1 crawl_tap_1 crawl_fill_1); do not edit */
library (crawl_ss) {
  comment : "CRAWL thick-oxide cells at ss, 3 V, 125 C, mos_ss, from the netlists that signoff extract writes";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (ss_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : ss_3p00V_125C;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  voltage_map (VBH, 1.965);
  voltage_map (VBL, 1.035);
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
    cell_leakage_power : 166.577;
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
      value : 200.552;
    }
    leakage_power () {
      when : "A";
      value : 132.602;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0118735;
      rise_capacitance : 0.0118772;
      fall_capacitance : 0.0118698;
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
            "4.41441, 4.49635, 4.69746, 4.96598, 5.41141, 6.58191, 8.4775", \
            "4.43403, 4.51592, 4.71696, 4.98549, 5.43091, 6.60141, 8.49693", \
            "4.4666, 4.5483, 4.74948, 5.01795, 5.46334, 6.63378, 8.5293", \
            "4.53129, 4.61311, 4.81416, 5.08251, 5.52783, 6.69818, 8.59366", \
            "4.72468, 4.80628, 5.0072, 5.27528, 5.72039, 6.89059, 8.78601", \
            "5.04284, 5.1245, 5.32502, 5.59285, 6.0377, 7.2076, 9.1029", \
            "5.67055, 5.75209, 5.9523, 6.2198, 6.6643, 7.83414, 9.72901" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.367398, 0.437858, 0.61437, 0.864418, 1.33846, 2.83198, 5.47661", \
            "0.367613, 0.437547, 0.613805, 0.86475, 1.33858, 2.83203, 5.47651", \
            "0.368355, 0.438385, 0.613586, 0.864209, 1.33847, 2.83197, 5.47645", \
            "0.367067, 0.436837, 0.613716, 0.864561, 1.33841, 2.83191, 5.47642", \
            "0.367852, 0.436936, 0.613251, 0.86375, 1.33859, 2.83202, 5.47569", \
            "0.367334, 0.436252, 0.612035, 0.863909, 1.33773, 2.83224, 5.47556", \
            "0.367784, 0.434745, 0.611709, 0.862594, 1.33781, 2.83182, 5.47548" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "2.57856, 2.61748, 2.72005, 2.86944, 3.13998, 3.90444, 5.15725", \
            "2.59607, 2.63494, 2.73751, 2.88691, 3.1574, 3.92183, 5.17459", \
            "2.62495, 2.66383, 2.76641, 2.91586, 3.18632, 3.95068, 5.20336", \
            "2.6828, 2.72169, 2.82434, 2.9738, 3.24415, 4.00845, 5.26096", \
            "2.85804, 2.89684, 2.99917, 3.14844, 3.4187, 4.18273, 5.4349", \
            "3.15044, 3.18911, 3.29138, 3.44049, 3.71056, 4.47423, 5.72627", \
            "3.73458, 3.77313, 3.87512, 4.02392, 4.29368, 5.05734, 6.30913" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.189412, 0.231304, 0.346486, 0.526834, 0.884402, 1.98262, 3.84463", \
            "0.190087, 0.231916, 0.346744, 0.526817, 0.884256, 1.98258, 3.84444", \
            "0.190114, 0.232084, 0.34685, 0.526687, 0.884233, 1.98247, 3.84419", \
            "0.189274, 0.231872, 0.346624, 0.52659, 0.884126, 1.98223, 3.84392", \
            "0.189783, 0.231767, 0.346342, 0.526465, 0.883755, 1.98175, 3.84291", \
            "0.189735, 0.231307, 0.345359, 0.525534, 0.883024, 1.98131, 3.8425", \
            "0.188179, 0.230542, 0.344924, 0.525349, 0.883095, 1.981, 3.84202" \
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
            "0.495831, 0.495835, 0.49582, 0.495789, 0.495753, 0.49573, 0.495763", \
            "0.495702, 0.495705, 0.495689, 0.495659, 0.495622, 0.495599, 0.495633", \
            "0.495485, 0.495488, 0.495473, 0.49544, 0.495406, 0.495381, 0.495416", \
            "0.495038, 0.495041, 0.495026, 0.494994, 0.494958, 0.494933, 0.494969", \
            "0.493643, 0.493646, 0.493632, 0.493599, 0.493563, 0.493536, 0.493572", \
            "0.491243, 0.491245, 0.491231, 0.491199, 0.49116, 0.491134, 0.491174", \
            "0.486201, 0.486206, 0.486194, 0.486158, 0.486106, 0.486102, 0.486139" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.466315, 0.466301, 0.466274, 0.466255, 0.466236, 0.466224, 0.46622", \
            "0.466319, 0.466307, 0.46628, 0.466259, 0.466242, 0.466229, 0.466226", \
            "0.466335, 0.466322, 0.466296, 0.466276, 0.466257, 0.466244, 0.466243", \
            "0.46636, 0.466348, 0.466321, 0.466301, 0.466284, 0.466271, 0.466268", \
            "0.466367, 0.466352, 0.466327, 0.466307, 0.46629, 0.466279, 0.466274", \
            "0.466219, 0.466206, 0.46618, 0.46616, 0.466142, 0.466132, 0.466125", \
            "0.46565, 0.465635, 0.465609, 0.465586, 0.46557, 0.465561, 0.465549" \
          );
        }
      }
    }
  }
  cell (crawl_inv_1) {
    area : 9.6768;
    cell_leakage_power : 44.7163;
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
      value : 9.12025;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 80.3124;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00545357;
      rise_capacitance : 0.0054536;
      fall_capacitance : 0.00545353;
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
            "0.0478783, 0.0581978, 0.0870193, 0.132539, 0.22159, 0.486403, 0.926814", \
            "0.0559212, 0.0658411, 0.0945237, 0.140535, 0.230218, 0.49568, 0.936358", \
            "0.0704318, 0.0822204, 0.11001, 0.155643, 0.24545, 0.511357, 0.952324", \
            "0.0885451, 0.103712, 0.140989, 0.189013, 0.27805, 0.543662, 0.984716", \
            "0.126182, 0.147816, 0.200676, 0.270244, 0.37982, 0.645146, 1.08465", \
            "0.170642, 0.199524, 0.269771, 0.361017, 0.504228, 0.820548, 1.25695", \
            "0.236438, 0.275711, 0.370081, 0.492003, 0.680981, 1.09608, 1.60911" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0365765, 0.0491427, 0.0866776, 0.149401, 0.274867, 0.651242, 1.27857", \
            "0.0363909, 0.0490264, 0.0866731, 0.149397, 0.274834, 0.651263, 1.27861", \
            "0.0474804, 0.0567386, 0.0886876, 0.149367, 0.27488, 0.65129, 1.27866", \
            "0.0661436, 0.0787807, 0.108106, 0.15923, 0.275332, 0.651232, 1.27869", \
            "0.10527, 0.121847, 0.163861, 0.222062, 0.319919, 0.656086, 1.27861", \
            "0.157765, 0.180259, 0.234435, 0.305981, 0.424742, 0.725623, 1.29069", \
            "0.243824, 0.274717, 0.348595, 0.443422, 0.590708, 0.935917, 1.43396" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0450704, 0.0538821, 0.0788201, 0.118426, 0.195887, 0.426185, 0.809165", \
            "0.0526064, 0.0612331, 0.0861571, 0.126151, 0.204149, 0.43499, 0.818204", \
            "0.0651638, 0.075702, 0.100887, 0.140612, 0.218697, 0.449889, 0.833314", \
            "0.0792617, 0.0934853, 0.127965, 0.172349, 0.249715, 0.480561, 0.86398", \
            "0.102395, 0.123188, 0.173867, 0.239827, 0.342124, 0.577044, 0.958772", \
            "0.122143, 0.150191, 0.21821, 0.306243, 0.442878, 0.739331, 1.12259", \
            "0.138594, 0.176674, 0.26855, 0.387175, 0.570212, 0.966011, 1.44715" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0289486, 0.0393362, 0.0706857, 0.122975, 0.227591, 0.541553, 1.06483", \
            "0.0290938, 0.0392869, 0.0706573, 0.123027, 0.227598, 0.541582, 1.06482", \
            "0.0401005, 0.0473739, 0.0735102, 0.122961, 0.227616, 0.541541, 1.06484", \
            "0.0582652, 0.0689908, 0.0950035, 0.135343, 0.229562, 0.541577, 1.06484", \
            "0.0987954, 0.11447, 0.152603, 0.202579, 0.282928, 0.551791, 1.06481", \
            "0.151958, 0.174069, 0.225889, 0.291506, 0.394409, 0.637696, 1.08943", \
            "0.238565, 0.269896, 0.343315, 0.433475, 0.569271, 0.868293, 1.2663" \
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
            "0.0363627, 0.0371316, 0.0383451, 0.0391116, 0.0396204, 0.039975, 0.040095", \
            "0.0352989, 0.0358524, 0.0370347, 0.0380763, 0.0389466, 0.03966, 0.039927", \
            "0.0357453, 0.0359343, 0.0365643, 0.0373998, 0.0383397, 0.039303, 0.039726", \
            "0.0384381, 0.0382113, 0.0379353, 0.0379779, 0.0383712, 0.039129, 0.039579", \
            "0.0490191, 0.0482247, 0.0465123, 0.0447888, 0.0430482, 0.041427, 0.040794", \
            "0.068328, 0.0670941, 0.0641694, 0.0607362, 0.0563913, 0.050316, 0.046545", \
            "0.108238, 0.10656, 0.102371, 0.0969876, 0.0892782, 0.076332, 0.065892" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "-0.0122228, -0.0115688, -0.0104646, -0.00971913, -0.00921348, -0.00885783, -0.00873024", \
            "-0.0133914, -0.0128547, -0.0117159, -0.0107078, -0.00985983, -0.00916383, -0.00889203", \
            "-0.0131301, -0.0128843, -0.0121776, -0.0113224, -0.0104019, -0.00947955, -0.00907221", \
            "-0.0105879, -0.010738, -0.0108632, -0.0107026, -0.0102559, -0.00954105, -0.00913773", \
            "-4.16097e-06, -0.000691428, -0.0022165, -0.00377454, -0.00534207, -0.0068706, -0.00757251", \
            "0.0194204, 0.0183514, 0.0157399, 0.012558, 0.00842973, 0.00259647, -0.00116817", \
            "0.0595305, 0.058095, 0.054423, 0.0495543, 0.0423522, 0.0297065, 0.0194282" \
          );
        }
      }
    }
  }
  cell (crawl_buf_1) {
    area : 14.5152;
    cell_leakage_power : 79.22;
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
      value : 87.3504;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 71.0897;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00463323;
      rise_capacitance : 0.0046332;
      fall_capacitance : 0.00463327;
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
            "0.164494, 0.177034, 0.209767, 0.258184, 0.349138, 0.615275, 1.05619", \
            "0.171573, 0.184077, 0.21673, 0.265123, 0.356084, 0.622254, 1.06318", \
            "0.185839, 0.198294, 0.230823, 0.279073, 0.370059, 0.636343, 1.07734", \
            "0.216982, 0.22922, 0.261304, 0.309244, 0.400108, 0.666606, 1.1078", \
            "0.282716, 0.296174, 0.330045, 0.378932, 0.470343, 0.736666, 1.17802", \
            "0.34894, 0.363898, 0.400793, 0.451721, 0.543696, 0.811004, 1.25247", \
            "0.430849, 0.447858, 0.489497, 0.545191, 0.640724, 0.909908, 1.35236" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0500297, 0.0615398, 0.0962775, 0.155784, 0.278773, 0.654109, 1.28147", \
            "0.0499955, 0.0615873, 0.0962949, 0.155798, 0.278744, 0.654111, 1.28143", \
            "0.0500984, 0.0617366, 0.0963446, 0.155836, 0.278792, 0.654111, 1.28146", \
            "0.0507488, 0.0623247, 0.0969729, 0.156286, 0.278864, 0.654093, 1.28146", \
            "0.0601291, 0.0718214, 0.104961, 0.162019, 0.281816, 0.654392, 1.28146", \
            "0.0709284, 0.0833091, 0.116395, 0.170874, 0.287244, 0.657316, 1.28277", \
            "0.0869691, 0.100226, 0.135507, 0.188914, 0.300652, 0.664043, 1.28692" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.175743, 0.188107, 0.219465, 0.264126, 0.345042, 0.577134, 0.960658", \
            "0.183042, 0.195359, 0.226653, 0.271293, 0.35223, 0.584336, 0.967877", \
            "0.198023, 0.210287, 0.241449, 0.28602, 0.366965, 0.599156, 0.982748", \
            "0.231177, 0.24327, 0.274112, 0.318487, 0.399419, 0.631772, 1.01549", \
            "0.307859, 0.320988, 0.353665, 0.399406, 0.481444, 0.713802, 1.09753", \
            "0.395442, 0.409796, 0.445111, 0.492759, 0.575787, 0.810046, 1.19427", \
            "0.522396, 0.538767, 0.578553, 0.63106, 0.718137, 0.954127, 1.33924" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0468874, 0.0573045, 0.0867453, 0.135496, 0.235681, 0.545858, 1.06858", \
            "0.0468763, 0.0573042, 0.0867471, 0.135508, 0.235658, 0.545844, 1.0686", \
            "0.0469958, 0.0573628, 0.0868191, 0.135585, 0.235727, 0.545851, 1.06859", \
            "0.0475328, 0.0579025, 0.0873354, 0.136008, 0.235875, 0.545932, 1.0686", \
            "0.0563165, 0.0668323, 0.0958733, 0.142918, 0.239995, 0.54646, 1.06862", \
            "0.0666976, 0.0780354, 0.107076, 0.152149, 0.246508, 0.55113, 1.07057", \
            "0.0836307, 0.0959171, 0.126895, 0.171572, 0.261717, 0.55794, 1.07539" \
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
            "0.0273444, 0.0276201, 0.0284856, 0.0295005, 0.030468, 0.031278, 0.031572", \
            "0.0263013, 0.0265614, 0.0273921, 0.0283899, 0.0293655, 0.030195, 0.030495", \
            "0.0257688, 0.0260007, 0.0267468, 0.0276843, 0.0286689, 0.029568, 0.029907", \
            "0.0268422, 0.0269367, 0.0273885, 0.0281088, 0.0290325, 0.030057, 0.030504", \
            "0.0347541, 0.0345432, 0.0343533, 0.0344832, 0.0349599, 0.035859, 0.036399", \
            "0.050628, 0.0501279, 0.0493506, 0.0488673, 0.0487119, 0.049074, 0.049521", \
            "0.0841653, 0.0832566, 0.0817074, 0.0804318, 0.0793065, 0.078582, 0.078612" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0689241, 0.0691392, 0.0698499, 0.0707067, 0.071562, 0.0723309, 0.0726399", \
            "0.0678372, 0.068031, 0.0687096, 0.0695571, 0.0704214, 0.0712056, 0.0715206", \
            "0.0672495, 0.0674079, 0.0680103, 0.0688179, 0.0696966, 0.0705366, 0.0708834", \
            "0.0681633, 0.0682137, 0.0685854, 0.0692322, 0.0700779, 0.0710262, 0.0714591", \
            "0.0759438, 0.0756978, 0.0754506, 0.0755313, 0.075951, 0.0767532, 0.077244", \
            "0.0914565, 0.0909333, 0.090099, 0.0895722, 0.0893703, 0.0896628, 0.0900456", \
            "0.124558, 0.123684, 0.122073, 0.12073, 0.119568, 0.118751, 0.11866" \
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
    cell_leakage_power : 76.8689;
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
      value : 102.324;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 51.4134;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00266801;
      rise_capacitance : 0.00266792;
      fall_capacitance : 0.0026681;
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
            "3.543, 3.56801, 3.62935, 3.71113, 3.84505, 4.16964, 4.64013", \
            "3.55162, 3.57657, 3.6379, 3.71968, 3.8536, 4.17819, 4.64868", \
            "3.56591, 3.59083, 3.65215, 3.73394, 3.86787, 4.19245, 4.66294", \
            "3.59429, 3.61922, 3.68051, 3.76231, 3.89623, 4.22081, 4.6913", \
            "3.67265, 3.69759, 3.7589, 3.8407, 3.97462, 4.29922, 4.76972", \
            "3.77138, 3.79636, 3.85766, 3.93946, 4.07339, 4.39804, 4.8685", \
            "3.88329, 3.90835, 3.96964, 4.05144, 4.18537, 4.51001, 4.98052" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.155222, 0.174607, 0.223849, 0.293429, 0.419214, 0.770083, 1.36005", \
            "0.155116, 0.174498, 0.223809, 0.293542, 0.419244, 0.770038, 1.36006", \
            "0.155196, 0.17449, 0.223598, 0.293455, 0.419162, 0.770083, 1.36004", \
            "0.15475, 0.174284, 0.223633, 0.293589, 0.419121, 0.770069, 1.36002", \
            "0.155093, 0.174428, 0.223782, 0.293813, 0.419348, 0.770227, 1.36008", \
            "0.154932, 0.174302, 0.223699, 0.293802, 0.419323, 0.770132, 1.3602", \
            "0.154778, 0.174567, 0.223874, 0.293747, 0.419312, 0.770453, 1.3602" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "3.54293, 3.5698, 3.63617, 3.72465, 3.86806, 4.20615, 4.66754", \
            "3.54941, 3.57635, 3.64271, 3.73122, 3.87461, 4.21272, 4.6741", \
            "3.56208, 3.589, 3.65539, 3.74386, 3.88729, 4.22538, 4.68676", \
            "3.59125, 3.61819, 3.68452, 3.77301, 3.91642, 4.25451, 4.71589", \
            "3.69216, 3.71908, 3.78543, 3.87392, 4.01731, 4.35542, 4.81681", \
            "3.87217, 3.8991, 3.96547, 4.05395, 4.19734, 4.53544, 4.99684", \
            "4.21677, 4.24376, 4.31012, 4.39861, 4.54201, 4.88012, 5.34153" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.181095, 0.203594, 0.257917, 0.330806, 0.453177, 0.769363, 1.25879", \
            "0.181588, 0.20351, 0.257732, 0.330735, 0.453253, 0.769346, 1.25874", \
            "0.181047, 0.203693, 0.257804, 0.330667, 0.453134, 0.769362, 1.25872", \
            "0.180936, 0.203137, 0.257623, 0.330676, 0.453162, 0.769319, 1.25871", \
            "0.181213, 0.203382, 0.25761, 0.33058, 0.453233, 0.769339, 1.25873", \
            "0.181275, 0.203451, 0.25771, 0.330777, 0.453217, 0.769352, 1.25874", \
            "0.181546, 0.203757, 0.257642, 0.330768, 0.453253, 0.769611, 1.25879" \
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
            "0.194167, 0.192162, 0.187658, 0.183053, 0.178452, 0.173259, 0.170529", \
            "0.194014, 0.192009, 0.187504, 0.182899, 0.178299, 0.173109, 0.170376", \
            "0.193885, 0.19188, 0.187376, 0.182771, 0.17817, 0.17298, 0.170247", \
            "0.193845, 0.19184, 0.187334, 0.182729, 0.178128, 0.172938, 0.170202", \
            "0.194452, 0.192448, 0.187941, 0.183336, 0.178737, 0.173544, 0.170808", \
            "0.196999, 0.194995, 0.190489, 0.185883, 0.181281, 0.176076, 0.173355", \
            "0.204938, 0.202933, 0.198426, 0.193813, 0.18915, 0.18402, 0.181311" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.226054, 0.224191, 0.219764, 0.214588, 0.208289, 0.200467, 0.195875", \
            "0.225666, 0.223803, 0.219376, 0.2142, 0.207902, 0.200079, 0.195487", \
            "0.225237, 0.223374, 0.218947, 0.213772, 0.207474, 0.199651, 0.195058", \
            "0.224833, 0.22297, 0.218542, 0.213365, 0.207065, 0.199239, 0.194645", \
            "0.225306, 0.223442, 0.219013, 0.213833, 0.207531, 0.199704, 0.195111", \
            "0.227997, 0.226133, 0.221703, 0.216523, 0.210221, 0.202395, 0.197804", \
            "0.235801, 0.233936, 0.229507, 0.224327, 0.218025, 0.210199, 0.205612" \
          );
        }
      }
    }
  }
  cell (crawl_dff_1) {
    area : 67.7376;
    cell_leakage_power : 160.091;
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
      value : 177.019;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&IQ";
      value : 145.901;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&!IQ";
      value : 222.601;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&IQ";
      value : 139.002;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&!IQ";
      value : 153.867;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&IQ";
      value : 148.891;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&!IQ";
      value : 156.896;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&IQ";
      value : 136.551;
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
      capacitance : 0.00267572;
      rise_capacitance : 0.00272417;
      fall_capacitance : 0.00262727;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "0.681315, 0.712891, 2.09049" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.2, 2");
          values ( \
            "0.870898, 0.895182, 2.10905" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "0.0917688, 0.0916275, 0.0915573, 0.0916317, 0.0931623, 0.0986532, 0.111892" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          values ( \
            "0.123296, 0.123365, 0.123152, 0.123049, 0.124322, 0.129561, 0.143084" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00253793;
      rise_capacitance : 0.00256123;
      fall_capacitance : 0.00251463;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.270964, 0.217122, -0.00491536", \
            "0.302604, 0.246419, 0.015625", \
            "0.51735, 0.458333, 0.193359" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.0373698, -0.0130208, -0.415267", \
            "0.0658854, 0.0136719, -0.388021", \
            "0.436523, 0.386719, -0.0520833" \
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
            "-0.136198, -0.0888997, 0.0733073", \
            "-0.167806, -0.121094, 0.0559896", \
            "-0.343262, -0.295573, -0.108398" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.223177, 0.269466, 0.62666", \
            "0.197135, 0.244141, 0.602865", \
            "0.0235677, 0.0690104, 0.467448" \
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
            "1.15034, 1.17756, 1.24533, 1.34214, 1.52077, 2.0459, 2.91545", \
            "1.15861, 1.18573, 1.25358, 1.35031, 1.52899, 2.05411, 2.92288", \
            "1.17283, 1.19964, 1.26741, 1.36422, 1.54285, 2.06818, 2.93842", \
            "1.20185, 1.22922, 1.29688, 1.39366, 1.5724, 2.09743, 2.96803", \
            "1.29288, 1.31916, 1.3873, 1.48365, 1.66326, 2.18718, 3.0598", \
            "1.42852, 1.45574, 1.52362, 1.62035, 1.79896, 2.3241, 3.19396", \
            "1.61304, 1.64044, 1.70823, 1.80491, 1.98388, 2.50763, 3.38069" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.102536, 0.126725, 0.193474, 0.305407, 0.540357, 1.2831, 2.52526", \
            "0.103307, 0.126757, 0.193446, 0.305398, 0.540561, 1.28287, 2.52595", \
            "0.103902, 0.126772, 0.193465, 0.304701, 0.540722, 1.28226, 2.52388", \
            "0.102821, 0.126648, 0.193454, 0.305168, 0.540337, 1.28319, 2.5263", \
            "0.102554, 0.126601, 0.193619, 0.305813, 0.540423, 1.28411, 2.52088", \
            "0.103313, 0.126778, 0.193341, 0.305834, 0.540808, 1.28309, 2.52486", \
            "0.102833, 0.126745, 0.193494, 0.305578, 0.542427, 1.28403, 2.5167" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "1.31541, 1.3418, 1.40463, 1.48953, 1.63211, 2.01277, 2.63008", \
            "1.32366, 1.35009, 1.41276, 1.49764, 1.64017, 2.02049, 2.63773", \
            "1.33738, 1.36386, 1.42674, 1.51147, 1.65416, 2.03477, 2.6521", \
            "1.3666, 1.39304, 1.45603, 1.5408, 1.68337, 2.06391, 2.68087", \
            "1.45795, 1.48346, 1.54648, 1.63173, 1.77428, 2.15454, 2.77185", \
            "1.59045, 1.61628, 1.67971, 1.76431, 1.90659, 2.28724, 2.90454", \
            "1.76268, 1.78867, 1.85192, 1.93646, 2.07892, 2.46003, 3.07637" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.100549, 0.119397, 0.171894, 0.249827, 0.402752, 0.884544, 1.71589", \
            "0.0998305, 0.11963, 0.171866, 0.249894, 0.402402, 0.883811, 1.71765", \
            "0.100514, 0.119794, 0.171604, 0.249868, 0.40303, 0.884635, 1.7161", \
            "0.100504, 0.120223, 0.171509, 0.249783, 0.403032, 0.884474, 1.71715", \
            "0.0997466, 0.120267, 0.171998, 0.249923, 0.402408, 0.884674, 1.71623", \
            "0.0997056, 0.120256, 0.171434, 0.249789, 0.401727, 0.884325, 1.71683", \
            "0.0999793, 0.119768, 0.171672, 0.248788, 0.403004, 0.883313, 1.71605" \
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
            "0.0801927, 0.0800895, 0.0796764, 0.079389, 0.0792072, 0.0783012, 0.0779712", \
            "0.0798357, 0.079491, 0.0789666, 0.0786567, 0.0782655, 0.0774765, 0.0777525", \
            "0.0793065, 0.0789318, 0.0785187, 0.0782532, 0.0777717, 0.0771507, 0.0777687", \
            "0.0792756, 0.0789561, 0.0785256, 0.0781857, 0.0777153, 0.0772053, 0.0776343", \
            "0.0795204, 0.0789906, 0.0786282, 0.0782562, 0.0780297, 0.0772947, 0.0776937", \
            "0.0795945, 0.0792561, 0.0788505, 0.0785193, 0.0781338, 0.0774618, 0.0779928", \
            "0.0816591, 0.0812778, 0.080865, 0.0805053, 0.0799911, 0.0792141, 0.0797301" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0873192, 0.0869694, 0.0863754, 0.086172, 0.0858783, 0.0853782, 0.0857574", \
            "0.0872043, 0.0868509, 0.0862854, 0.0860565, 0.0857745, 0.0852303, 0.0851448", \
            "0.0871713, 0.0868191, 0.0862506, 0.0860388, 0.0857409, 0.0852636, 0.0850164", \
            "0.0870549, 0.0866976, 0.0860754, 0.0859371, 0.0856332, 0.0851505, 0.0849534", \
            "0.0875478, 0.0870132, 0.0864885, 0.0862632, 0.0859551, 0.0854742, 0.0853752", \
            "0.0880038, 0.0876735, 0.0870915, 0.0868581, 0.0865233, 0.0860463, 0.085932", \
            "0.0889767, 0.0886527, 0.0880236, 0.087828, 0.087591, 0.0870441, 0.0868935" \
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
