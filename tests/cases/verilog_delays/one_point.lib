library ("verilog_delays_one_point") {
    /* lbd_buf_1 of typical.lib characterised at the reference point alone */
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("delay_1x1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.100000");
        index_2("0.005000");
    }
    cell ("lbd_buf_1") {
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_1x1") {
                    index_1("0.100000");
                    index_2("0.005000");
                    values("0.090000");
                }
                cell_fall ("delay_1x1") {
                    index_1("0.100000");
                    index_2("0.005000");
                    values("0.170000");
                }
            }
        }
    }
}
