/* Made-up library of the mapping cases: an AOI whose pins run in another order than Yosys's AOI3, and a flop
   with an active-low clear */
library ("test_mapping") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  cell ("test_aoi") {
    area : 5;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!((B&C)|A)";
    }
  }
  cell ("test_dfrtp") {
    area : 20;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
}
