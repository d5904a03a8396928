library ("nokit__tt_150C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 150;
  nom_voltage : 1.8;
  operating_conditions ("tt_150C_1v80") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_150C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("nokit__a21oi_1") {
    area : 5;
    pin ("A1") {
      direction : "input";
      capacitance : 0.00205;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0021;
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00225;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0023;
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00245;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0025;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A1&!B1) | (!A2&!B1)";
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.05, 0.08, 0.18", \
            "0.07, 0.104, 0.21", \
            "0.13, 0.17, 0.29" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.03, 0.052, 0.12", \
            "0.046, 0.071, 0.141", \
            "0.09, 0.118, 0.195" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.04, 0.09, 0.25", \
            "0.06, 0.11, 0.27", \
            "0.15, 0.2, 0.36" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.025, 0.06, 0.17", \
            "0.045, 0.08, 0.19", \
            "0.12, 0.15, 0.26" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.055, 0.088, 0.198", \
            "0.077, 0.1144, 0.231", \
            "0.143, 0.187, 0.319" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0315, 0.0546, 0.126", \
            "0.0483, 0.07455, 0.14805", \
            "0.0945, 0.1239, 0.20475" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.044, 0.099, 0.275", \
            "0.066, 0.121, 0.297", \
            "0.165, 0.22, 0.396" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02625, 0.063, 0.1785", \
            "0.04725, 0.084, 0.1995", \
            "0.126, 0.1575, 0.273" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.065, 0.104, 0.234", \
            "0.091, 0.1352, 0.273", \
            "0.169, 0.221, 0.377" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.024, 0.0416, 0.096", \
            "0.0368, 0.0568, 0.1128", \
            "0.072, 0.0944, 0.156" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.052, 0.117, 0.325", \
            "0.078, 0.143, 0.351", \
            "0.195, 0.26, 0.468" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02, 0.048, 0.136", \
            "0.036, 0.064, 0.152", \
            "0.096, 0.12, 0.208" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.075, 0.12, 0.27", \
            "0.105, 0.156, 0.315", \
            "0.195, 0.255, 0.435" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0255, 0.0442, 0.102", \
            "0.0391, 0.06035, 0.11985", \
            "0.0765, 0.1003, 0.16575" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.06, 0.135, 0.375", \
            "0.09, 0.165, 0.405", \
            "0.225, 0.3, 0.54" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.02125, 0.051, 0.1445", \
            "0.03825, 0.068, 0.1615", \
            "0.102, 0.1275, 0.221" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A1&!A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.045, 0.072, 0.162", \
            "0.063, 0.0936, 0.189", \
            "0.117, 0.153, 0.261" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.0225, 0.039, 0.09", \
            "0.0345, 0.05325, 0.10575", \
            "0.0675, 0.0885, 0.14625" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.036, 0.081, 0.225", \
            "0.054, 0.099, 0.243", \
            "0.135, 0.18, 0.324" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.01875, 0.045, 0.1275", \
            "0.03375, 0.06, 0.1425", \
            "0.09, 0.1125, 0.195" \
          );
        }
      }
    }
  }
  cell ("nokit__inv_1") {
    area : 3;
    pin ("A") {
      direction : "input";
      capacitance : 0.00305;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0031;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.035, 0.056, 0.126", \
            "0.049, 0.0728, 0.147", \
            "0.091, 0.119, 0.203" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.018, 0.0312, 0.072", \
            "0.0276, 0.0426, 0.0846", \
            "0.054, 0.0708, 0.117" \
          );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.028, 0.063, 0.175", \
            "0.042, 0.077, 0.189", \
            "0.105, 0.14, 0.252" \
          );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.015, 0.036, 0.102", \
            "0.027, 0.048, 0.114", \
            "0.072, 0.09, 0.156" \
          );
        }
      }
    }
  }
}
