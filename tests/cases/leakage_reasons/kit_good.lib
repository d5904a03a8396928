library ("case") {
    leakage_power_unit : "1nW";
    cell ("case__inv_1") {
        leakage_power () {
            value : 0.0020000000;
            when : "A";
        }
        leakage_power () {
            when : "!A";
            value : 0.0010000000;
        }
    }
    cell ("case__buf_1") {
        leakage_power () {
            value : 5.0;
            when : "A";
        }
    }
}
