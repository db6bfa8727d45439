library ("verilog_delays_broken") {
    /* one fault in each cell */
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    lu_table_template (bare_3_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }

    /* index_2 neither in the table nor in its template */
    cell (missing_index) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : falling_edge;
                cell_fall (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.16, 0.18, 0.24", "0.19, 0.21, 0.27", "0.31, 0.34, 0.41");
                }
            }
        }
    }

    /* a letter o for a zero */
    cell (garbled_values) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.04, 0.06, 0.12", "0.07, 0.09, 0.15", "0.19, 0.22, 0.29");
                }
                cell_fall (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.12, 0.14, 0.20", "0.15, 0.17, 0.23", "0.27, 0.3o, 0.37");
                }
            }
        }
    }

    /* a row one value short */
    cell (short_row) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.10, 0.12, 0.18", "0.13, 0.15", "0.25, 0.28, 0.35");
                }
            }
        }
    }

    /* a state-dependent arc */
    cell (when_arc) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                when : "CLK";
                cell_rise (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.07, 0.09, 0.15", "0.10, 0.12, 0.18", "0.22, 0.25, 0.32");
                }
            }
        }
    }

    /* an enable arc of a three-state output */
    cell (tristate) {
        pin (Z) {
            direction : output;
            timing () {
                related_pin : "EN";
                timing_type : three_state_enable;
                cell_rise (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.07, 0.09, 0.15", "0.10, 0.12, 0.18", "0.22, 0.25, 0.32");
                }
            }
        }
    }

    /* two rise tables from A, which one path cannot hold */
    cell (twice) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.07, 0.09, 0.15", "0.10, 0.12, 0.18", "0.22, 0.25, 0.32");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : combinational_rise;
                cell_rise (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.07, 0.09, 0.15", "0.10, 0.12, 0.18", "0.22, 0.25, 0.32");
                }
            }
        }
    }

    /* slews and no delays */
    cell (slew_only) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                rise_transition (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.02, 0.03, 0.08", "0.04, 0.05, 0.10", "0.12, 0.13, 0.18");
                }
            }
        }
    }

    /* an output with no timing group */
    cell (no_arcs) {
        pin (A) {
            direction : input;
        }
        pin (X) {
            direction : output;
            function : "A";
        }
    }

    /* a negative delay at the reference point */
    cell (negative) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (bare_3_3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("-0.07, -0.09, 0.15", "-0.10, -0.12, 0.18", "0.22, 0.25, 0.32");
                }
            }
        }
    }
}
