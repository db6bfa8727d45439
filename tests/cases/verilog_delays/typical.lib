library ("verilog_delays") {
    /* both buffers and a black cell in the layout of the kit's typical Liberty, with one value per arc at 0.1 ns and 0.005 pF */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1000000000, 0.5000000000");
        index_2("0.0010000000, 0.0050000000, 0.0200000000");
    }
    lu_table_template ("con_3") {
        variable_1 : "related_pin_transition";
        index_1("0.0100000000, 0.1000000000, 0.5000000000");
    }
    cell ("lbd_fbuf_1") {
        area : 32.531;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            timing () {
                fall_constraint ("con_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.0500000000, 0.0500000000, 0.0500000000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0070000000;
            clock : "true";
            direction : "input";
        }
        pin ("SLEEP") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("SLEEP_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&A)";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.1000000000, 0.1200000000, 0.1800000000", \
                        "0.1300000000, 0.1500000000, 0.2100000000", \
                        "0.2500000000, 0.2800000000, 0.3500000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0200000000, 0.0300000000, 0.0800000000", \
                        "0.0400000000, 0.0500000000, 0.1000000000", \
                        "0.1200000000, 0.1300000000, 0.1800000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.1600000000, 0.1800000000, 0.2400000000", \
                        "0.1900000000, 0.2100000000, 0.2700000000", \
                        "0.3100000000, 0.3400000000, 0.4100000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0200000000, 0.0300000000, 0.0800000000", \
                        "0.0400000000, 0.0500000000, 0.1000000000", \
                        "0.1200000000, 0.1300000000, 0.1800000000");
                }
                related_pin : "CLK";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0700000000, 0.0900000000, 0.1500000000", \
                        "0.1000000000, 0.1200000000, 0.1800000000", \
                        "0.2200000000, 0.2500000000, 0.3200000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0200000000, 0.0300000000, 0.0800000000", \
                        "0.0400000000, 0.0500000000, 0.1000000000", \
                        "0.1200000000, 0.1300000000, 0.1800000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
        }
    }
    cell ("lbd_buf_1") {
        area : 23.773;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("CLK") {
            capacitance : 0.0050000000;
            clock : "true";
            direction : "input";
        }
        pin ("SLEEP") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("SLEEP_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.1200000000, 0.1400000000, 0.2000000000", \
                        "0.1500000000, 0.1700000000, 0.2300000000", \
                        "0.2700000000, 0.3000000000, 0.3700000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0400000000, 0.0600000000, 0.1200000000", \
                        "0.0700000000, 0.0900000000, 0.1500000000", \
                        "0.1900000000, 0.2200000000, 0.2900000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0200000000, 0.0300000000, 0.0800000000", \
                        "0.0400000000, 0.0500000000, 0.1000000000", \
                        "0.1200000000, 0.1300000000, 0.1800000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0200000000, 0.0300000000, 0.0800000000", \
                        "0.0400000000, 0.0500000000, 0.1000000000", \
                        "0.1200000000, 0.1300000000, 0.1800000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("lbd_black_1") {
        area : 45.264;
        pin ("CLK") {
            capacitance : 0.0080000000;
            clock : "true";
            direction : "input";
        }
        pin ("GH") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("PH") {
            capacitance : 0.0050000000;
            direction : "input";
        }
        pin ("GL") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("PL") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("SLEEP") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("SLEEP_B") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("G") {
            direction : "output";
            function : "((GH|(PH&GL))&CLK)";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.1100000000, 0.1300000000, 0.1500000000", \
                        "0.1400000000, 0.1600000000, 0.1800000000", \
                        "0.1700000000, 0.1900000000, 0.2100000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.1700000000, 0.1900000000, 0.2100000000", \
                        "0.2000000000, 0.2200000000, 0.2400000000", \
                        "0.2300000000, 0.2500000000, 0.2700000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "CLK";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0600000000, 0.0800000000, 0.1000000000", \
                        "0.0900000000, 0.1100000000, 0.1300000000", \
                        "0.1200000000, 0.1400000000, 0.1600000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "GH";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0800000000, 0.1000000000, 0.1200000000", \
                        "0.1100000000, 0.1300000000, 0.1500000000", \
                        "0.1400000000, 0.1600000000, 0.1800000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "PH";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0750000000, 0.0950000000, 0.1150000000", \
                        "0.1050000000, 0.1250000000, 0.1450000000", \
                        "0.1350000000, 0.1550000000, 0.1750000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "GL";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
        }
        pin ("P") {
            direction : "output";
            function : "(PH&PL&CLK)";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0900000000, 0.1100000000, 0.1300000000", \
                        "0.1200000000, 0.1400000000, 0.1600000000", \
                        "0.1500000000, 0.1700000000, 0.1900000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.1500000000, 0.1700000000, 0.1900000000", \
                        "0.1800000000, 0.2000000000, 0.2200000000", \
                        "0.2100000000, 0.2300000000, 0.2500000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "CLK";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0550000000, 0.0750000000, 0.0950000000", \
                        "0.0850000000, 0.1050000000, 0.1250000000", \
                        "0.1150000000, 0.1350000000, 0.1550000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "PH";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0650000000, 0.0850000000, 0.1050000000", \
                        "0.0950000000, 0.1150000000, 0.1350000000", \
                        "0.1250000000, 0.1450000000, 0.1650000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000");
                    values("0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000, 0.1000000000");
                }
                related_pin : "PL";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
        }
    }
}
