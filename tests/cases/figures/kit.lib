/* Kit-like cells on a 2 by 2 grid without the reference point, in ns, pF and pW */
library ("figures_kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    power_lut_template ("power_outputs_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        leakage_power () {
            value : 1300.0;
            when : "A";
        }
        leakage_power () {
            value : 1100.0;
            when : "!A";
        }
        area : 3.75;
        cell_leakage_power : 1200.0;
        pin ("A") {
            capacitance : 0.0021;
            direction : "input";
            fall_capacitance : 0.0020;
            rise_capacitance : 0.0022;
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.001, 0.003", "0.004, 0.006");
                }
                related_pin : "A";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.004, 0.006", "0.007, 0.009");
                }
            }
            timing () {
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.08, 0.10", "0.14, 0.16");
                }
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.06, 0.09", "0.12, 0.18");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.01, 0.03", "0.04, 0.06");
                }
                related_pin : "A";
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.02, 0.05", "0.05, 0.08");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__and2_1") {
        area : 6.25;
        cell_leakage_power : 2600.0;
        pin ("A") {
            capacitance : 0.0015;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0016;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.010, 0.010", "0.010, 0.010");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.150, 0.150", "0.150, 0.150");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.060, 0.060", "0.060, 0.060");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.160, 0.160", "0.160, 0.160");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.040, 0.040", "0.040, 0.040");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.140, 0.140", "0.140, 0.140");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.061, 0.061", "0.061, 0.061");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.170, 0.170", "0.170, 0.170");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.041, 0.041", "0.041, 0.041");
                }
            }
        }
    }
    cell ("kit_and2_turned") {
        area : 6.25;
        cell_leakage_power : 2600.0;
        pin ("B") {
            capacitance : 0.0016;
            direction : "input";
        }
        pin ("A") {
            capacitance : 0.0015;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "B";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.140, 0.140", "0.140, 0.140");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.061, 0.061", "0.061, 0.061");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.170, 0.170", "0.170, 0.170");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.041, 0.041", "0.041, 0.041");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.150, 0.150", "0.150, 0.150");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.060, 0.060", "0.060, 0.060");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.160, 0.160", "0.160, 0.160");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.040, 0.040", "0.040, 0.040");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a21o_1") {
        leakage_power () {
            value : 3300.0;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 620.0;
            when : "A1&A2&B1";
        }
        area : 7.5;
        cell_leakage_power : 5900.0;
        pin ("A1") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("A2") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("B1") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.020, 0.020", "0.020, 0.020");
                }
                fall_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.004, 0.004", "0.004, 0.004");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.021, 0.021", "0.021, 0.021");
                }
                fall_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.007, 0.007", "0.007, 0.007");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.015, 0.015", "0.015, 0.015");
                }
                fall_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.006, 0.006", "0.006, 0.006");
                }
            }
            timing () {
                related_pin : "A1";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.120, 0.120", "0.120, 0.120");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.055, 0.055", "0.055, 0.055");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.200, 0.200", "0.200, 0.200");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.042, 0.042", "0.042, 0.042");
                }
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A2";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.125, 0.125", "0.125, 0.125");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.056, 0.056", "0.056, 0.056");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.190, 0.190", "0.190, 0.190");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.043, 0.043", "0.043, 0.043");
                }
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B1";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.130, 0.130", "0.130, 0.130");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.054, 0.054", "0.054, 0.054");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.180, 0.180", "0.180, 0.180");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.044, 0.044", "0.044, 0.044");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("kit_a21o_turned") {
        leakage_power () {
            value : 3300.0;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 620.0;
            when : "A1&A2&B1";
        }
        area : 7.5;
        cell_leakage_power : 5900.0;
        pin ("B1") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("A2") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("A1") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.015, 0.015", "0.015, 0.015");
                }
                fall_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.006, 0.006", "0.006, 0.006");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.021, 0.021", "0.021, 0.021");
                }
                fall_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.007, 0.007", "0.007, 0.007");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.020, 0.020", "0.020, 0.020");
                }
                fall_power ("power_outputs_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.004, 0.004", "0.004, 0.004");
                }
            }
            timing () {
                related_pin : "B1";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.130, 0.130", "0.130, 0.130");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.054, 0.054", "0.054, 0.054");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.180, 0.180", "0.180, 0.180");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.044, 0.044", "0.044, 0.044");
                }
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A2";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.125, 0.125", "0.125, 0.125");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.056, 0.056", "0.056, 0.056");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.190, 0.190", "0.190, 0.190");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.043, 0.043", "0.043, 0.043");
                }
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A1";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.120, 0.120", "0.120, 0.120");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.055, 0.055", "0.055, 0.055");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.200, 0.200", "0.200, 0.200");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.2");
                    index_2("0.002, 0.008");
                    values("0.042, 0.042", "0.042, 0.042");
                }
                timing_type : "combinational";
            }
        }
    }
}
