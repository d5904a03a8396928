/* Made-up kit library: B1 to Y split by side state, each when written in another order than the validation library */
library ("nokit__tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("kit_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell ("nokit__aoi21") {
    area : 5;
    pin ("A1") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A1&!B1) | (!A2&!B1)";
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("kit_3x3") {
          values ("0.02062, 0.04411, 0.1486", \
            "0.04821, 0.0726, 0.181", \
            "0.1806, 0.209, 0.335");
        }
        cell_fall ("kit_3x3") {
          values ("0.01301, 0.02927, 0.1016", \
            "0.02387, 0.0407, 0.1155", \
            "0.07215, 0.0915, 0.1775");
        }
        rise_transition ("kit_3x3") {
          values ("0.0255, 0.06603, 0.2462", \
            "0.03453, 0.0753, 0.2565", \
            "0.07465, 0.1165, 0.3025");
        }
        fall_transition ("kit_3x3") {
          values ("0.007705, 0.03385, 0.15", \
            "0.01495, 0.0415, 0.1595", \
            "0.04715, 0.0755, 0.2015");
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A2&A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("kit_3x3") {
          values ("0.02003, 0.04288, 0.1444", \
            "0.04686, 0.07057, 0.1759", \
            "0.1756, 0.2031, 0.3256");
        }
        cell_fall ("kit_3x3") {
          values ("0.01265, 0.02845, 0.09871", \
            "0.0232, 0.03956, 0.1123", \
            "0.07012, 0.08894, 0.1726");
        }
        rise_transition ("kit_3x3") {
          values ("0.02479, 0.06418, 0.2392", \
            "0.03357, 0.07319, 0.2493", \
            "0.07257, 0.1133, 0.2941");
        }
        fall_transition ("kit_3x3") {
          values ("0.00432, 0.00972, 0.1458", \
            "0.00648, 0.01296, 0.1551", \
            "0.04584, 0.07339, 0.1959");
        }
      }
      timing () {
        related_pin : "B1";
        when : "A2&!A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("kit_3x3") {
          values ("0.01855, 0.0397, 0.1337", \
            "0.04339, 0.06534, 0.1629", \
            "0.1626, 0.1881, 0.3015");
        }
        cell_fall ("kit_3x3") {
          values ("0.01171, 0.02634, 0.0914", \
            "0.02148, 0.03663, 0.104", \
            "0.06493, 0.08235, 0.1598");
        }
        rise_transition ("kit_3x3") {
          values ("0.02295, 0.05943, 0.2215", \
            "0.03108, 0.06777, 0.2308", \
            "0.06719, 0.1049, 0.2723");
        }
        fall_transition ("kit_3x3") {
          values ("0.004, 0.009, 0.135", \
            "0.006, 0.012, 0.1436", \
            "0.04244, 0.06795, 0.1814");
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A2&!A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("kit_3x3") {
          values ("0.01707, 0.03652, 0.123", \
            "0.03992, 0.06011, 0.1499", \
            "0.1496, 0.1731, 0.2774");
        }
        cell_fall ("kit_3x3") {
          values ("0.01077, 0.02423, 0.08409", \
            "0.01976, 0.0337, 0.09568", \
            "0.05974, 0.07576, 0.147");
        }
        rise_transition ("kit_3x3") {
          values ("0.02111, 0.05468, 0.2038", \
            "0.02859, 0.06235, 0.2123", \
            "0.06181, 0.09651, 0.2505");
        }
        fall_transition ("kit_3x3") {
          values ("0.00368, 0.00828, 0.1242", \
            "0.00552, 0.01104, 0.1321", \
            "0.03904, 0.06251, 0.1669");
        }
      }
    }
  }
}
