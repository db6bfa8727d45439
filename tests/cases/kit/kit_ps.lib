library ("kit_cases_ps") {
    /* kit_slow_rise of kit.lib in ps and fF */
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit(1, "ff");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("50, 100, 200");
        index_2("2, 4, 8");
    }
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    cell (kit_slow_rise) {
        pin (A) {
            direction : input;
        }
        pin (X) {
            direction : output;
            timing () {
                related_pin : A;
                cell_fall (del_3_3) {
                    values("50, 70, 110", "80, 100, 140", "150, 190, 250");
                }
                cell_rise (del_3_3) {
                    values("100, 120, 160", "130, 150, 190", "200, 240, 300");
                }
            }
        }
    }
}
