/* Verilog generator case: typical corner, hand-written with made-up figures */
library (crawl_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1.0;
  nom_voltage : 3.3;
  nom_temperature : 25.0;
  voltage_map (VDD, 3.3);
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
    cell_leakage_power : 1.9;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { when : "A"; value : 2.1; }
    leakage_power () { when : "!A"; value : 1.7; }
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
          values ("0.071, 0.109, 0.402", \
                  "0.104, 0.142, 0.437", \
                  "0.236, 0.277, 0.585");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.005, 0.01, 0.05");
          values ("0.083, 0.141, 0.612", \
                  "0.098, 0.152, 0.619", \
                  "0.201, 0.247, 0.688");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.005, 0.01, 0.05");
          values ("0.058, 0.089, 0.331", \
                  "0.086, 0.118, 0.362", \
                  "0.197, 0.231, 0.489");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.005, 0.01, 0.05");
          values ("0.064, 0.109, 0.478", \
                  "0.079, 0.121, 0.486", \
                  "0.168, 0.204, 0.551");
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
        cell_rise (delay_2x2) { values ("0.40, 0.60", "0.80, 1.00"); }
        cell_fall (delay_2x2) { values ("0.36, 0.52", "0.68, 0.92"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S0 S1'";
        cell_rise (delay_2x2) { values ("0.60, 0.88", "1.16, 1.52"); }
        cell_fall (delay_2x2) { values ("0.56, 0.80", "1.04, 1.36"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S0'*S1";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.018");
          values ("0.80, 1.20", "1.60, 2.40");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.002, 0.018");
          values ("0.72, 1.04", "1.36, 1.84");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S0 S1";
        cell_rise (delay_2x2) { values ("1.00, 1.48", "1.96, 2.76"); }
        cell_fall (delay_2x2) { values ("0.92, 1.32", "1.72, 2.36"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("1.00, 1.48", "1.96, 2.76"); }
        cell_fall (delay_2x2) { values ("0.92, 1.32", "1.72, 2.36"); }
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
          values ("0.171, 0.182, 0.229", "0.176, 0.187, 0.234", "0.195, 0.206, 0.253");
        }
        fall_constraint (constraint_3x3) {
          values ("0.139, 0.149, 0.193", "0.144, 0.154, 0.198", "0.162, 0.172, 0.216");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.024, -0.019, 0.004", "-0.036, -0.031, -0.008", "-0.081, -0.076, -0.053");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.003, 0.002, 0.025", "-0.015, -0.010, 0.013", "-0.060, -0.055, -0.032");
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
        rise_constraint (width_3) { values ("0.398, 0.412, 0.471"); }
        fall_constraint (width_3) { values ("0.361, 0.376, 0.433"); }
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
          values ("0.289, 0.318, 0.596", "0.295, 0.324, 0.602", "0.338, 0.367, 0.645");
        }
        cell_fall (delay_3x3) {
          values ("0.264, 0.291, 0.533", "0.270, 0.297, 0.539", "0.311, 0.338, 0.580");
        }
      }
    }
  }
}
