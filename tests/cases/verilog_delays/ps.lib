library ("verilog_delays_ps") {
    /* lbd_buf_1 of typical.lib in ps and fF, with its rise and fall in two timing groups */
    delay_model : table_lookup;
    time_unit : "1ps";
    capacitive_load_unit (1, ff);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    lu_table_template (del_3_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 100, 500");
        index_2 ("1, 5, 20");
    }
    cell (lbd_buf_1) {
        pin (A) {
            direction : input;
        }
        pin (X) {
            direction : output;
            function : "(A)";
            timing () {
                related_pin : A;
                timing_type : combinational_rise;
                cell_rise (del_3_3) {
                    values ("40, 60, 120", "70, 90, 150", "190, 220, 290");
                }
            }
            timing () {
                related_pin : A;
                timing_type : combinational_fall;
                cell_fall (del_3_3) {
                    values ("120, 140, 200", "150, 170, 230", "270, 300, 370");
                }
            }
        }
    }
}
