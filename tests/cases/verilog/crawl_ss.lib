/* Verilog generator case: slow corner, hand-written with made-up figures */
library (crawl_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1.0;
  nom_voltage : 3.0;
  nom_temperature : 125.0;
  voltage_map (VDD, 3.0);
  voltage_map (VSS, 0.0);

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.4");
    index_2 ("0.005, 0.01, 0.05");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.25");
    index_2 ("0.002, 0.018");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.1, 0.3");
    index_2 ("0.05, 0.1, 0.3");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.1, 0.4");
  }

  cell (crawl_inv_1) {
    area : 9.6768;
    cell_leakage_power : 88.0;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { when : "A"; value : 97.0; }
    leakage_power () { when : "!A"; value : 79.0; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.005, 0.01, 0.05");
          values ("0.118, 0.179, 0.655", \
                  "0.168, 0.231, 0.712", \
                  "0.384, 0.451, 0.953");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.005, 0.01, 0.05");
          values ("0.137, 0.232, 1.004", \
                  "0.161, 0.249, 1.015", \
                  "0.330, 0.405, 1.128");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.005, 0.01, 0.05");
          values ("0.097, 0.148, 0.551", \
                  "0.144, 0.197, 0.603", \
                  "0.328, 0.385, 0.815");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.005, 0.01, 0.05");
          values ("0.106, 0.181, 0.797", \
                  "0.132, 0.202, 0.810", \
                  "0.280, 0.340, 0.918");
        }
      }
    }
  }

  cell (crawl_tap_1) {
    area : 2.4192;
    dont_use : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }

  cell (crawl_fill_1) {
    area : 2.4192;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }

  cell (crawl_tie_1) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
    pin (LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }

  cell (crawl_dlysel_1) {
    area : 48.384;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.0030; }
    pin (S0) { direction : input; capacitance : 0.0028; }
    pin (S1) { direction : input; capacitance : 0.0029; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S0&!S1";
        cell_rise (delay_2x2) { values ("0.60, 0.88", "1.16, 1.44"); }
        cell_fall (delay_2x2) { values ("0.52, 0.76", "1.00, 1.32"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S0 S1'";
        cell_rise (delay_2x2) { values ("0.88, 1.28", "1.68, 2.20"); }
        cell_fall (delay_2x2) { values ("0.80, 1.16", "1.52, 1.96"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S0'*S1";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.018");
          values ("1.20, 1.76", "2.32, 3.28");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.018");
          values ("1.04, 1.52", "2.00, 2.64");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S0 S1";
        cell_rise (delay_2x2) { values ("1.48, 2.16", "2.84, 3.96"); }
        cell_fall (delay_2x2) { values ("1.32, 1.92", "2.48, 3.40"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("1.48, 2.16", "2.84, 3.96"); }
        cell_fall (delay_2x2) { values ("1.32, 1.92", "2.48, 3.40"); }
      }
    }
  }

  cell (crawl_dff_1) {
    area : 62.8992;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0027;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.241, 0.256, 0.318", "0.248, 0.263, 0.325", "0.274, 0.289, 0.351");
        }
        fall_constraint (constraint_3x3) {
          values ("0.200, 0.214, 0.272", "0.207, 0.221, 0.279", "0.231, 0.245, 0.303");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.017, -0.011, 0.018", "-0.030, -0.024, 0.005", "-0.085, -0.079, -0.050");
        }
        fall_constraint (constraint_3x3) {
          values ("0.009, 0.015, 0.044", "-0.010, -0.004, 0.025", "-0.066, -0.060, -0.031");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0034;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) { values ("0.519, 0.538, 0.617"); }
        fall_constraint (width_3) { values ("0.477, 0.497, 0.571"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.446, 0.481, 0.904", "0.454, 0.489, 0.912", "0.515, 0.550, 0.973");
        }
        cell_fall (delay_3x3) {
          values ("0.414, 0.444, 0.815", "0.422, 0.452, 0.823", "0.481, 0.511, 0.882");
        }
      }
    }
  }
}
