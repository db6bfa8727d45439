library ("kit_two_outputs") {
    /* the kit cells of a domino cell with two outputs, each table flat */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("load_first_3_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.0020000000, 0.0040000000, 0.0080000000");
        index_2("0.0500000000, 0.1000000000, 0.2000000000");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    /* the rise is slowest from A1 (0.14 ns), the fall from A2 (0.25 ns) */
    cell ("kit_a21o") {
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A1&A2) | (B1)";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1400000000, 0.1400000000, 0.1400000000", \
                        "0.1400000000, 0.1400000000, 0.1400000000", \
                        "0.1400000000, 0.1400000000, 0.1400000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.2000000000, 0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000, 0.2000000000");
                }
                related_pin : "A1";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1300000000, 0.1300000000, 0.1300000000", \
                        "0.1300000000, 0.1300000000, 0.1300000000", \
                        "0.1300000000, 0.1300000000, 0.1300000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.2500000000, 0.2500000000, 0.2500000000", \
                        "0.2500000000, 0.2500000000, 0.2500000000", \
                        "0.2500000000, 0.2500000000, 0.2500000000");
                }
                related_pin : "A2";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000, 0.1000000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1800000000, 0.1800000000, 0.1800000000", \
                        "0.1800000000, 0.1800000000, 0.1800000000", \
                        "0.1800000000, 0.1800000000, 0.1800000000");
                }
                related_pin : "B1";
                timing_type : "combinational";
            }
        }
    }

    /* the rise is slowest from A (0.15 ns), the fall from B (0.20 ns) */
    cell ("kit_and2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1500000000, 0.1500000000, 0.1500000000", \
                        "0.1500000000, 0.1500000000, 0.1500000000", \
                        "0.1500000000, 0.1500000000, 0.1500000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1600000000, 0.1600000000, 0.1600000000", \
                        "0.1600000000, 0.1600000000, 0.1600000000", \
                        "0.1600000000, 0.1600000000, 0.1600000000");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1400000000, 0.1400000000, 0.1400000000", \
                        "0.1400000000, 0.1400000000, 0.1400000000", \
                        "0.1400000000, 0.1400000000, 0.1400000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.2000000000, 0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000, 0.2000000000");
                }
                related_pin : "B";
                timing_type : "combinational";
            }
        }
    }
}
