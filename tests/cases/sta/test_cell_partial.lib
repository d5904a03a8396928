library ("omber_sta_test_partial") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    pulling_resistance_unit : "1kohm";
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0.0);
    operating_conditions ("ff_100C_1v60") {
        process : 1.0;
        temperature : 100.0;
        voltage : 1.6;
    }
    default_operating_conditions : "ff_100C_1v60";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;

    cell ("test_cell") {
        area : 3.75;
        cell_leakage_power : 3.75;
        leakage_power () {
            when : "!A&!B";
            value : 1.0;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 2.0;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 4.0;
            related_pg_pin : "VPWR";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
