library ("kit_cases_10_90") {
    /* slew thresholds of 10% and 90% */
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0500000000, 0.1000000000, 0.2000000000");
        index_2("0.0020000000, 0.0040000000, 0.0080000000");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;
    cell ("kit_slow_rise") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("del_3_3") {
                    values("0.0500000000, 0.0700000000, 0.1100000000", \
                        "0.0800000000, 0.1000000000, 0.1400000000", \
                        "0.1500000000, 0.1900000000, 0.2500000000");
                }
                cell_rise ("del_3_3") {
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
            }
        }
    }
}
