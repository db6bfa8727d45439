library ("kit_cases") {
    /* excerpt in the layout of the kit's typical Liberty { a brace in a comment } */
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

    /* rise slower than fall; at 0.125 ns and 0.007 pF the rise is 0.20625 ns */
    cell ("kit_slow_rise") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0021030000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.0500000000, 0.0700000000, 0.1100000000", \
                        "0.0800000000, 0.1000000000, 0.1400000000", \
                        "0.1500000000, 0.1900000000, 0.2500000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    /* the same tables with the edges exchanged */
    cell ("kit_slow_fall") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.0500000000, 0.0700000000, 0.1100000000", \
                        "0.0800000000, 0.1000000000, 0.1400000000", \
                        "0.1500000000, 0.1900000000, 0.2500000000");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }

    /* kit_slow_rise with load as the first index, taken from the template */
    cell ("kit_turned") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("load_first_3_3") {
                    values("0.1000000000, 0.1300000000, 0.2000000000", \
                        "0.1200000000, 0.1500000000, 0.2400000000", \
                        "0.1600000000, 0.1900000000, 0.3000000000");
                }
                cell_fall ("load_first_3_3") {
                    values("0.0500000000, 0.0800000000, 0.1500000000", \
                        "0.0700000000, 0.1000000000, 0.1900000000", \
                        "0.1100000000, 0.1400000000, 0.2500000000");
                }
            }
        }
    }

    /* A is slower to rise, B is slower to fall */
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
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.0500000000, 0.0700000000, 0.1100000000", \
                        "0.0800000000, 0.1000000000, 0.1400000000", \
                        "0.1500000000, 0.1900000000, 0.2500000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.0500000000, 0.0700000000, 0.1100000000", \
                        "0.0800000000, 0.1000000000, 0.1400000000", \
                        "0.1500000000, 0.1900000000, 0.2500000000");
                }
                related_pin : "B";
                timing_type : "combinational";
            }
        }
    }

    /* no cell_fall table */
    cell ("kit_no_fall") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                related_pin : "A";
            }
        }
    }

    /* a letter O in place of a zero */
    cell ("kit_garbled") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.15O0000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                related_pin : "A";
            }
        }
    }

    /* a row one value short */
    cell ("kit_short_row") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                related_pin : "A";
            }
        }
    }

    /* a transition index out of order */
    cell ("kit_unsorted") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0500000000, 0.2000000000, 0.1000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                related_pin : "A";
            }
        }
    }

    /* a table on a template the header lacks */
    cell ("kit_no_template") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_7_7") {
                    index_1("0.0500000000, 0.1000000000, 0.2000000000");
                    index_2("0.0020000000, 0.0040000000, 0.0080000000");
                    values("0.1000000000, 0.1200000000, 0.1600000000", \
                        "0.1300000000, 0.1500000000, 0.1900000000", \
                        "0.2000000000, 0.2400000000, 0.3000000000");
                }
                related_pin : "A";
            }
        }
    }

    /* an attribute without its colon */
    cell ("kit_broken") {
        pin ("A") {
            direction "input";
        }
    }
}
