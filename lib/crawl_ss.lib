/* crawl_ss.lib, written by the CRAWL characteriser (python3 -m charz crawl_inv_1 crawl_tap_1 crawl_fill_1); do not edit */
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
      capacitance : 0.00545155;
      rise_capacitance : 0.00545163;
      fall_capacitance : 0.00545147;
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
            "0.0475686, 0.0579011, 0.0867369, 0.132266, 0.221327, 0.486134, 0.926555", \
            "0.0556318, 0.0655383, 0.0942444, 0.140263, 0.229954, 0.495413, 0.936099", \
            "0.0700578, 0.081897, 0.10974, 0.155378, 0.245179, 0.51109, 0.952057", \
            "0.0880721, 0.103307, 0.140665, 0.188753, 0.277786, 0.543394, 0.984448", \
            "0.125542, 0.147245, 0.200229, 0.269883, 0.379537, 0.644885, 1.08438", \
            "0.169597, 0.198772, 0.269169, 0.360545, 0.503857, 0.82028, 1.25669", \
            "0.235335, 0.274652, 0.369298, 0.491387, 0.680503, 1.09573, 1.60884" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0362262, 0.0487802, 0.0863038, 0.149025, 0.274522, 0.650929, 1.27822", \
            "0.0360692, 0.0486468, 0.0863439, 0.149035, 0.274474, 0.650935, 1.27825", \
            "0.0472475, 0.0564192, 0.0884217, 0.149046, 0.274546, 0.650924, 1.27835", \
            "0.0657526, 0.078455, 0.107923, 0.158919, 0.275005, 0.650899, 1.27836", \
            "0.104777, 0.121428, 0.163489, 0.221762, 0.319664, 0.655752, 1.27827", \
            "0.156803, 0.17943, 0.23377, 0.305585, 0.424523, 0.725322, 1.29038", \
            "0.242983, 0.273665, 0.348138, 0.442882, 0.590341, 0.935637, 1.43368" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0448082, 0.053628, 0.0785812, 0.11819, 0.195653, 0.425952, 0.808932", \
            "0.0523457, 0.0609813, 0.0859136, 0.125916, 0.203915, 0.434757, 0.817972", \
            "0.0648382, 0.075414, 0.100652, 0.140378, 0.218465, 0.449655, 0.833084", \
            "0.0788234, 0.0931032, 0.127667, 0.172124, 0.249485, 0.48033, 0.863748", \
            "0.101743, 0.122653, 0.173436, 0.239493, 0.341861, 0.576821, 0.958541", \
            "0.121255, 0.149476, 0.217641, 0.305796, 0.442524, 0.739092, 1.12236", \
            "0.137412, 0.175547, 0.267792, 0.386584, 0.569725, 0.965677, 1.44689" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0286668, 0.0390599, 0.0703914, 0.122687, 0.227303, 0.541259, 1.06452", \
            "0.0288428, 0.0389819, 0.0703681, 0.122738, 0.227303, 0.541292, 1.06454", \
            "0.0399355, 0.0471493, 0.073245, 0.122667, 0.227342, 0.541256, 1.06456", \
            "0.0579455, 0.0687067, 0.0947913, 0.135081, 0.229305, 0.541268, 1.06453", \
            "0.0983092, 0.114054, 0.152314, 0.202317, 0.282725, 0.551506, 1.06455", \
            "0.151373, 0.173491, 0.225447, 0.29118, 0.39419, 0.637475, 1.08914", \
            "0.23769, 0.269113, 0.342753, 0.433176, 0.568906, 0.868161, 1.26607" \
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
            "0.0361755, 0.036951, 0.0381738, 0.0389439, 0.0394536, 0.03981, 0.03993", \
            "0.0351216, 0.0356772, 0.0368637, 0.0379083, 0.0387804, 0.039492, 0.039762", \
            "0.0355797, 0.0357672, 0.0363966, 0.0372327, 0.0381735, 0.039138, 0.039558", \
            "0.0382866, 0.0380568, 0.037776, 0.0378159, 0.0382077, 0.038964, 0.039414", \
            "0.0488835, 0.0480846, 0.0463647, 0.0446352, 0.0428901, 0.041265, 0.040632", \
            "0.0681954, 0.0669573, 0.0640245, 0.0605844, 0.0562329, 0.050151, 0.046377", \
            "0.108128, 0.106444, 0.102246, 0.0968535, 0.0891354, 0.076182, 0.065733" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "-0.0123356, -0.0116762, -0.0105648, -0.00981594, -0.00930906, -0.00895314, -0.00882555", \
            "-0.013498, -0.0129593, -0.0118161, -0.0108049, -0.00995544, -0.00925902, -0.00898728", \
            "-0.0132263, -0.0129812, -0.0122745, -0.0114183, -0.0104969, -0.00957435, -0.00916719", \
            "-0.0106721, -0.0108248, -0.0109538, -0.0107951, -0.0103493, -0.00963522, -0.00923238", \
            "-7.27872e-05, -0.000763497, -0.00229487, -0.00385815, -0.00542994, -0.0069621, -0.00766566", \
            "0.0193635, 0.0182907, 0.0156721, 0.0124838, 0.00834909, 0.00250924, -0.00125857", \
            "0.0594822, 0.0580428, 0.0543636, 0.0494883, 0.0422787, 0.0296239, 0.0193405" \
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
