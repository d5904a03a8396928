/* Made-up validation library: A1 to Y, and B1 to Y split by side state, slowest last */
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
  lu_table_template ("validation_3x3") {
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
        cell_rise ("validation_3x3") {
          values ("0.02062, 0.04411, 0.1486", \
            "0.04821, 0.0726, 0.181", \
            "0.1806, 0.209, 0.335");
        }
        cell_fall ("validation_3x3") {
          values ("0.01301, 0.02927, 0.1016", \
            "0.02387, 0.0407, 0.1155", \
            "0.07215, 0.0915, 0.1775");
        }
        rise_transition ("validation_3x3") {
          values ("0.0255, 0.06603, 0.2462", \
            "0.03453, 0.0753, 0.2565", \
            "0.07465, 0.1165, 0.3025");
        }
        fall_transition ("validation_3x3") {
          values ("0.007705, 0.03385, 0.15", \
            "0.01495, 0.0415, 0.1595", \
            "0.04715, 0.0755, 0.2015");
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A1&!A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("validation_3x3") {
          values ("0.01649, 0.03529, 0.1188", \
            "0.03857, 0.05808, 0.1448", \
            "0.1445, 0.1672, 0.268");
        }
        cell_fall ("validation_3x3") {
          values ("0.01041, 0.02342, 0.08124", \
            "0.0191, 0.03256, 0.0924", \
            "0.05772, 0.0732, 0.142");
        }
        rise_transition ("validation_3x3") {
          values ("0.0204, 0.05282, 0.1969", \
            "0.02762, 0.06024, 0.2052", \
            "0.05972, 0.0932, 0.242");
        }
        fall_transition ("validation_3x3") {
          values ("0.006164, 0.02708, 0.12", \
            "0.01196, 0.0332, 0.1276", \
            "0.03772, 0.0604, 0.1612");
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A1&A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("validation_3x3") {
          values ("0.01855, 0.0397, 0.1337", \
            "0.04339, 0.06534, 0.1629", \
            "0.1626, 0.1881, 0.3015");
        }
        cell_fall ("validation_3x3") {
          values ("0.01171, 0.02634, 0.0914", \
            "0.02148, 0.03663, 0.104", \
            "0.06493, 0.08235, 0.1598");
        }
        rise_transition ("validation_3x3") {
          values ("0.02295, 0.05943, 0.2215", \
            "0.03108, 0.06777, 0.2308", \
            "0.06719, 0.1049, 0.2723");
        }
        fall_transition ("validation_3x3") {
          values ("0.006935, 0.03046, 0.135", \
            "0.01345, 0.03735, 0.1436", \
            "0.04244, 0.06795, 0.1814");
        }
      }
      timing () {
        related_pin : "B1";
        when : "A1&!A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("validation_3x3") {
          values ("0.02268, 0.04853, 0.1634", \
            "0.05303, 0.07986, 0.1991", \
            "0.1987, 0.2299, 0.3685");
        }
        cell_fall ("validation_3x3") {
          values ("0.01431, 0.0322, 0.1117", \
            "0.02626, 0.04477, 0.1271", \
            "0.07936, 0.1007, 0.1953");
        }
        rise_transition ("validation_3x3") {
          values ("0.02805, 0.07263, 0.2708", \
            "0.03798, 0.08283, 0.2822", \
            "0.08212, 0.1282, 0.3328");
        }
        fall_transition ("validation_3x3") {
          values ("0.008476, 0.03724, 0.1651", \
            "0.01645, 0.04565, 0.1755", \
            "0.05187, 0.08305, 0.2217");
        }
      }
    }
  }
}
