/* Made-up validation library: the groups of validation.lib with the side states of B1 in another order */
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
  lu_table_template ("validation_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.04, 0.3");
    index_2 ("0.007, 0.04");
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
        cell_rise ("validation_2x2") {
          values ("0.05115787, 0.1369402", \
            "0.1293616, 0.237848");
        }
        cell_fall ("validation_2x2") {
          values ("0.0289765, 0.08706555", \
            "0.0612714, 0.10744");
        }
        rise_transition ("validation_2x2") {
          values ("0.06026821, 0.214174", \
            "0.08008332, 0.243841");
        }
        fall_transition ("validation_2x2") {
          values ("0.02304485, 0.1332288", \
            "0.0496461, 0.1662589");
        }
      }
      timing () {
        related_pin : "B1";
        when : "A1&!A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("validation_2x2") {
          values ("0.03843577, 0.11789", \
            "0.1199332, 0.1999927");
        }
        cell_fall ("validation_2x2") {
          values ("0.02704858, 0.06484032", \
            "0.06018222, 0.1189821");
        }
        rise_transition ("validation_2x2") {
          values ("0.0508431, 0.1658323", \
            "0.07488728, 0.2078999");
        }
        fall_transition ("validation_2x2") {
          values ("0.009311667, 0.1110891", \
            "0.03546919, 0.1371962");
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A1&!A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("validation_2x2") {
          values ("0.03467001, 0.1246758", \
            "0.1351271, 0.2106053");
        }
        cell_fall ("validation_2x2") {
          values ("0.02532631, 0.08179536", \
            "0.04377064, 0.1244863");
        }
        rise_transition ("validation_2x2") {
          values ("0.0519617, 0.2101571", \
            "0.08836553, 0.1854297");
        }
        fall_transition ("validation_2x2") {
          values ("0.008511973, 0.08880471", \
            "0.03982642, 0.1093098");
        }
      }
      timing () {
        related_pin : "B1";
        when : "!A1&A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("validation_2x2") {
          values ("0.04001267, 0.1049384", \
            "0.1271073, 0.207419");
        }
        cell_fall ("validation_2x2") {
          values ("0.02575348, 0.0728535", \
            "0.064874, 0.1172205");
        }
        rise_transition ("validation_2x2") {
          values ("0.05092915, 0.1560735", \
            "0.08337492, 0.1884707");
        }
        fall_transition ("validation_2x2") {
          values ("0.009747738, 0.1025324", \
            "0.02861575, 0.1397809");
        }
      }
    }
  }
}
