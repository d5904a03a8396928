library ("case_lib") {
    lu_table_template ("del_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("swap_2_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("case__a21oi_2") {
        pin ("A1") {
            capacitance : 0.002;
        }
        pin ("Y") {
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                cell_fall ("del_3_2") {
                    index_1("0.0100000000, 0.0200000000, 0.0400000000");
                    index_2("0.0005000000, 0.0010000000");
                    values("0.0111000000, 0.0112000000", \
                        "0.0121000000, 0.0122000000", \
                        "0.0131000000, 0.0132000000");
                }
                cell_rise ("del_3_2") {
                    index_1("0.0100000000, 0.0200000000, 0.0400000000");
                    index_2("0.0005000000, 0.0010000000");
                    values("0.0211000000, 0.0212000000", \
                        "0.0221000000, 0.0222000000", \
                        "0.0231000000, 0.0232000000");
                }
                related_pin : "A1";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "A1";
                cell_fall ("del_3_2") {
                    index_1("0.0100000000, 0.0200000000, 0.0400000000");
                    index_2("0.0005000000, 0.0010000000");
                    values("0.0311000000, 0.0312000000", \
                        "0.0321000000, 0.0322000000", \
                        "0.0331000000, 0.0332000000");
                }
            }
        }
    }
    cell ("case__swapped") {
        pin ("Y") {
            timing () {
                related_pin : "A1";
                cell_fall ("swap_2_3") {
                    index_1("0.0005000000, 0.0010000000");
                    index_2("0.0100000000, 0.0200000000, 0.0400000000");
                    values("0.0411000000, 0.0412000000, 0.0413000000", \
                        "0.0421000000, 0.0422000000, 0.0423000000");
                }
            }
        }
    }
}
