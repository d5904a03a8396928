library ("case_lib") {
    time_unit : "1ps";
    capacitive_load_unit(2.0, "ff");
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 5x5;
    nom_temperature : -40.0;
    nom_voltage : 1.44;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("case__inv_1") {
        slew_derate_from_library : 0.7;
    }
}
