/* Made-up kit library: A1 to Y and B1 to Y without when, on index points off the validation grid */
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
  lu_table_template ("kit_2x2") {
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
        cell_rise ("kit_2x2") {
          values ("0.0407827, 0.138491", \
            "0.128157, 0.226436");
        }
        cell_fall ("kit_2x2") {
          values ("0.0273234, 0.0862206", \
            "0.0619278, 0.148706");
        }
        rise_transition ("kit_2x2") {
          values ("0.0529365, 0.217559", \
            "0.0760463, 0.22902");
        }
        fall_transition ("kit_2x2") {
          values ("0.0297204, 0.119207", \
            "0.0452752, 0.153061");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("kit_2x2") {
          values ("0.0469605, 0.153914", \
            "0.132008, 0.244243");
        }
        cell_fall ("kit_2x2") {
          values ("0.0329976, 0.0912476", \
            "0.0635513, 0.156274");
        }
        rise_transition ("kit_2x2") {
          values ("0.0599412, 0.214245", \
            "0.0971613, 0.242456");
        }
        fall_transition ("kit_2x2") {
          values ("0.0278962, 0.137814", \
            "0.0509734, 0.152812");
        }
      }
    }
  }
}
