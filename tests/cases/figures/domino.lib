/* The four cells and broken ones on a 3 by 3 grid, in ns, pF, nW and V */
library ("figures_domino") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.05, 0.1, 0.2");
        index_2("0.002, 0.005, 0.008");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.05, 0.1, 0.2");
        index_2("0.05, 0.1, 0.2");
    }
    lu_table_template ("constraint_turned") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("0.05, 0.1, 0.2");
        index_2("0.05, 0.1, 0.2");
    }
    lu_table_template ("constraint_over_load") {
        variable_1 : "related_pin_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.05, 0.1, 0.2");
        index_2("0.002, 0.005, 0.008");
    }
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.05, 0.1, 0.2");
        index_2("0.002, 0.005, 0.008");
    }
    cell ("lbd_fbuf_1") {
        area : 32.5;
        cell_leakage_power : 0.65;
        leakage_power () {
            value : 0.86;
            when : "!CLK&!A";
        }
        leakage_power () {
            value : 0.0017;
            when : "CLK&A";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0079;
            rise_capacitance : 0.0079;
            fall_capacitance : 0.0078;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0058;
            rise_capacitance : 0.0058;
            fall_capacitance : 0.0029;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.084, -0.082, -0.080", "-0.080, -0.078, -0.076", "-0.076, -0.074, -0.072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0014;
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0013;
            rise_capacitance : 0.0013;
            fall_capacitance : 0.0013;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values("0.090, 0.100, 0.110", "0.100, 0.111, 0.120", "0.110, 0.120, 0.130");
                }
                rise_transition ("delay_3x3") {
                    values("0.030, 0.040, 0.050", "0.031, 0.041, 0.051", "0.032, 0.042, 0.052");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.090, 0.100", "0.085, 0.093, 0.105", "0.090, 0.100, 0.110");
                }
                rise_transition ("delay_3x3") {
                    values("0.030, 0.040, 0.050", "0.032, 0.043, 0.052", "0.034, 0.044, 0.054");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("delay_3x3") {
                    values("0.200, 0.210, 0.220", "0.210, 0.222, 0.230", "0.220, 0.230, 0.240");
                }
                fall_transition ("delay_3x3") {
                    values("0.050, 0.060, 0.070", "0.051, 0.062, 0.071", "0.052, 0.062, 0.072");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_3x3") {
                    values("0.020, 0.020, 0.020", "0.020, 0.021, 0.022", "0.020, 0.020, 0.020");
                }
                fall_power ("energy_3x3") {
                    values("0.066, 0.066, 0.066", "0.066, 0.067, 0.068", "0.066, 0.066, 0.066");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.029, 0.029, 0.029", "0.029, 0.030, 0.031", "0.029, 0.029, 0.029");
                }
            }
        }
    }
    cell ("lbd_buf_1") {
        area : 23.75;
        cell_leakage_power : 0.47;
        leakage_power () {
            value : 0.7065;
            when : "!A|!CLK";
        }
        leakage_power () {
            value : 0.0024;
            when : "CLK&A";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0069;
            rise_capacitance : 0.0069;
            fall_capacitance : 0.0068;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0035;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("0.063, 0.065, 0.067", "0.067, 0.069, 0.071", "0.071, 0.073, 0.075");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values("-0.083, -0.081, -0.079", "-0.079, -0.077, -0.075", "-0.075, -0.073, -0.071");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0027;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
                cell_fall ("delay_3x3") {
                    values("0.060, 0.065, 0.070", "0.065, 0.070, 0.075", "0.070, 0.075, 0.080");
                }
                fall_transition ("delay_3x3") {
                    values("0.035, 0.038, 0.041", "0.037, 0.040, 0.043", "0.039, 0.042, 0.045");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("delay_3x3") {
                    values("0.140, 0.142, 0.144", "0.144, 0.146, 0.148", "0.148, 0.150, 0.152");
                }
                fall_transition ("delay_3x3") {
                    values("0.037, 0.038, 0.039", "0.038, 0.039, 0.040", "0.039, 0.040, 0.041");
                }
            }
            internal_power () {
                related_pin : "CLK";
                fall_power ("energy_3x3") {
                    values("0.056, 0.056, 0.056", "0.056, 0.057, 0.058", "0.056, 0.056, 0.056");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
                fall_power ("energy_3x3") {
                    values("0.078, 0.078, 0.078", "0.078, 0.079, 0.080", "0.078, 0.078, 0.078");
                }
            }
        }
    }
    cell ("lbd_and2_1") {
        area : 42.5;
        cell_leakage_power : 0.72;
        leakage_power () {
            value : 0.858;
            when : "CLK&!A&!B";
        }
        leakage_power () {
            value : 0.0084;
            when : "CLK&A&B";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0271;
            rise_capacitance : 0.0271;
            fall_capacitance : 0.0268;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0040;
            rise_capacitance : 0.0040;
            fall_capacitance : 0.0021;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.123, -0.121, -0.119", "-0.119, -0.117, -0.115", "-0.115, -0.113, -0.111");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0041;
            rise_capacitance : 0.0041;
            fall_capacitance : 0.0032;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.108, -0.106, -0.104", "-0.104, -0.102, -0.100", "-0.100, -0.098, -0.096");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.063, -0.061, -0.059", "-0.059, -0.057, -0.055", "-0.055, -0.053, -0.051");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0027;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values("0.148, 0.150, 0.152", "0.152, 0.154, 0.156", "0.156, 0.158, 0.160");
                }
                rise_transition ("delay_3x3") {
                    values("0.050, 0.052, 0.054", "0.054, 0.056, 0.058", "0.058, 0.060, 0.062");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("delay_3x3") {
                    values("0.140, 0.142, 0.144", "0.144, 0.146, 0.148", "0.148, 0.150, 0.152");
                }
                fall_transition ("delay_3x3") {
                    values("0.037, 0.039, 0.041", "0.041, 0.043, 0.045", "0.045, 0.047, 0.049");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.130, 0.132, 0.134", "0.134, 0.136, 0.138", "0.138, 0.140, 0.142");
                }
                rise_transition ("delay_3x3") {
                    values("0.049, 0.051, 0.053", "0.053, 0.055, 0.057", "0.057, 0.059, 0.061");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.135, 0.137, 0.139", "0.139, 0.141, 0.143", "0.143, 0.145, 0.147");
                }
                rise_transition ("delay_3x3") {
                    values("0.051, 0.053, 0.055", "0.055, 0.057, 0.059", "0.059, 0.061, 0.063");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_3x3") {
                    values("-0.004, -0.002, 0.000", "0.000, 0.002, 0.004", "0.004, 0.006, 0.008");
                }
                fall_power ("energy_3x3") {
                    values("0.125, 0.127, 0.129", "0.129, 0.131, 0.133", "0.133, 0.135, 0.137");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.042, 0.044, 0.046", "0.046, 0.048, 0.050", "0.050, 0.052, 0.054");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_3x3") {
                    values("0.043, 0.045, 0.047", "0.047, 0.049, 0.051", "0.051, 0.053, 0.055");
                }
            }
        }
    }
    cell ("lbd_black_1") {
        area : 66.3;
        cell_leakage_power : 0.565;
        leakage_power () {
            value : 0.862;
            when : "CLK&!GH&!PH&!GL&!PL";
        }
        leakage_power () {
            value : 0.439;
            when : "CLK&!GH&PH&GL&!PL";
        }
        leakage_power () {
            value : 0.005;
            when : "CLK&GH&PH&GL&PL";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0269;
            rise_capacitance : 0.0269;
            fall_capacitance : 0.0267;
        }
        pin ("GH") {
            direction : "input";
            capacitance : 0.0019;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0011;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.113, -0.111, -0.109", "-0.109, -0.107, -0.105", "-0.105, -0.103, -0.101");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.055, -0.053, -0.051", "-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043");
                }
            }
        }
        pin ("PH") {
            direction : "input";
            capacitance : 0.0078;
            rise_capacitance : 0.0078;
            fall_capacitance : 0.0058;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.110, -0.108, -0.106", "-0.106, -0.104, -0.102", "-0.102, -0.100, -0.098");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.076, -0.074, -0.072", "-0.072, -0.070, -0.068", "-0.068, -0.066, -0.064");
                }
            }
        }
        pin ("GL") {
            direction : "input";
            capacitance : 0.0031;
            rise_capacitance : 0.0031;
            fall_capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.123, -0.121, -0.119", "-0.119, -0.117, -0.115", "-0.115, -0.113, -0.111");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039", "-0.039, -0.037, -0.035");
                }
            }
        }
        pin ("PL") {
            direction : "input";
            capacitance : 0.0031;
            rise_capacitance : 0.0031;
            fall_capacitance : 0.0016;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.125, -0.123, -0.121", "-0.121, -0.119, -0.117", "-0.117, -0.115, -0.113");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.049, -0.047, -0.045", "-0.045, -0.043, -0.041", "-0.041, -0.039, -0.037");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0028;
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0036;
        }
        pin ("G") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values("0.162, 0.164, 0.166", "0.166, 0.168, 0.170", "0.170, 0.172, 0.174");
                }
                rise_transition ("delay_3x3") {
                    values("0.066, 0.068, 0.070", "0.070, 0.072, 0.074", "0.074, 0.076, 0.078");
                }
            }
            timing () {
                related_pin : "GH";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.147, 0.149, 0.151", "0.151, 0.153, 0.155", "0.155, 0.157, 0.159");
                }
                rise_transition ("delay_3x3") {
                    values("0.065, 0.067, 0.069", "0.069, 0.071, 0.073", "0.073, 0.075, 0.077");
                }
            }
            timing () {
                related_pin : "PH";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.151, 0.153, 0.155", "0.155, 0.157, 0.159", "0.159, 0.161, 0.163");
                }
                rise_transition ("delay_3x3") {
                    values("0.067, 0.069, 0.071", "0.071, 0.073, 0.075", "0.075, 0.077, 0.079");
                }
            }
            timing () {
                related_pin : "GL";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.139, 0.141, 0.143", "0.143, 0.145, 0.147", "0.147, 0.149, 0.151");
                }
                rise_transition ("delay_3x3") {
                    values("0.064, 0.066, 0.068", "0.068, 0.070, 0.072", "0.072, 0.074, 0.076");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("delay_3x3") {
                    values("0.173, 0.175, 0.177", "0.177, 0.179, 0.181", "0.181, 0.183, 0.185");
                }
                fall_transition ("delay_3x3") {
                    values("0.038, 0.040, 0.042", "0.042, 0.044, 0.046", "0.046, 0.048, 0.050");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_3x3") {
                    values("0.010, 0.012, 0.014", "0.014, 0.016, 0.018", "0.018, 0.020, 0.022");
                }
                fall_power ("energy_3x3") {
                    values("0.120, 0.122, 0.124", "0.124, 0.126, 0.128", "0.128, 0.130, 0.132");
                }
            }
            internal_power () {
                related_pin : "GH";
                rise_power ("energy_3x3") {
                    values("0.029, 0.031, 0.033", "0.033, 0.035, 0.037", "0.037, 0.039, 0.041");
                }
            }
            internal_power () {
                related_pin : "PH";
                rise_power ("energy_3x3") {
                    values("0.058, 0.060, 0.062", "0.062, 0.064, 0.066", "0.066, 0.068, 0.070");
                }
            }
            internal_power () {
                related_pin : "GL";
                rise_power ("energy_3x3") {
                    values("0.028, 0.030, 0.032", "0.032, 0.034, 0.036", "0.036, 0.038, 0.040");
                }
            }
        }
        pin ("P") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values("0.163, 0.165, 0.167", "0.167, 0.169, 0.171", "0.171, 0.173, 0.175");
                }
                rise_transition ("delay_3x3") {
                    values("0.061, 0.063, 0.065", "0.065, 0.067, 0.069", "0.069, 0.071, 0.073");
                }
            }
            timing () {
                related_pin : "PH";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.144, 0.146, 0.148", "0.148, 0.150, 0.152", "0.152, 0.154, 0.156");
                }
                rise_transition ("delay_3x3") {
                    values("0.060, 0.062, 0.064", "0.064, 0.066, 0.068", "0.068, 0.070, 0.072");
                }
            }
            timing () {
                related_pin : "PL";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("0.135, 0.137, 0.139", "0.139, 0.141, 0.143", "0.143, 0.145, 0.147");
                }
                rise_transition ("delay_3x3") {
                    values("0.059, 0.061, 0.063", "0.063, 0.065, 0.067", "0.067, 0.069, 0.071");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("delay_3x3") {
                    values("0.157, 0.159, 0.161", "0.161, 0.163, 0.165", "0.165, 0.167, 0.169");
                }
                fall_transition ("delay_3x3") {
                    values("0.035, 0.037, 0.039", "0.039, 0.041, 0.043", "0.043, 0.045, 0.047");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_3x3") {
                    values("0.009, 0.011, 0.013", "0.013, 0.015, 0.017", "0.017, 0.019, 0.021");
                }
                fall_power ("energy_3x3") {
                    values("0.112, 0.114, 0.116", "0.116, 0.118, 0.120", "0.120, 0.122, 0.124");
                }
            }
            internal_power () {
                related_pin : "PH";
                rise_power ("energy_3x3") {
                    values("0.057, 0.059, 0.061", "0.061, 0.063, 0.065", "0.065, 0.067, 0.069");
                }
            }
            internal_power () {
                related_pin : "PL";
                rise_power ("energy_3x3") {
                    values("0.031, 0.033, 0.035", "0.035, 0.037, 0.039", "0.039, 0.041, 0.043");
                }
            }
        }
    }
    cell ("lbd_no_sleep_b") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("lbd_no_fall") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_no_slew") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_no_energy") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
                cell_fall ("delay_3x3") {
                    values("0.060, 0.065, 0.070", "0.065, 0.070, 0.075", "0.070, 0.075, 0.080");
                }
                fall_transition ("delay_3x3") {
                    values("0.035, 0.038, 0.041", "0.037, 0.040, 0.043", "0.039, 0.042, 0.045");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_garbled") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.O89, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_short_row") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
        }
    }
    cell ("lbd_garbled_area") {
        area : 1.2.3;
        cell_leakage_power : 0.5;
    }
    cell ("lbd_edge") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.05, 0.1");
                    index_2("0.002, 0.005");
                    values("0.080, 0.085", "0.085, 0.089");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.05, 0.1");
                    index_2("0.002, 0.005");
                    values("0.040, 0.042", "0.041, 0.044");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    index_1("0.05, 0.1");
                    index_2("0.002, 0.005");
                    values("0.031, 0.031", "0.031, 0.032");
                }
            }
        }
    }
    cell ("lbd_short_transition") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.05, 0.0999");
                    index_2("0.002, 0.005");
                    values("0.080, 0.085", "0.085, 0.089");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.05, 0.0999");
                    index_2("0.002, 0.005");
                    values("0.040, 0.042", "0.041, 0.044");
                }
            }
        }
    }
    cell ("lbd_short_load") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.05, 0.1");
                    index_2("0.002, 0.00499");
                    values("0.080, 0.085", "0.085, 0.089");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.05, 0.1");
                    index_2("0.002, 0.00499");
                    values("0.040, 0.042", "0.041, 0.044");
                }
            }
        }
    }
    cell ("lbd_short_energy") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    index_1("0.05, 0.1");
                    index_2("0.002, 0.00499");
                    values("0.031, 0.031", "0.031, 0.032");
                }
            }
        }
    }
    cell ("lbd_extra") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            timing () {
                related_pin : "SLEEP";
                cell_fall ("delay_3x3") {
                    values("0.060, 0.065, 0.070", "0.065, 0.070, 0.075", "0.070, 0.075, 0.080");
                }
                fall_transition ("delay_3x3") {
                    values("0.035, 0.038, 0.041", "0.037, 0.040, 0.043", "0.039, 0.042, 0.045");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_twice") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
        }
    }
    cell ("lbd_setup") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "setup_rising";
            }
        }
    }
    cell ("lbd_no_hold") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.084, -0.082, -0.080", "-0.080, -0.078, -0.076", "-0.076, -0.074, -0.072");
                }
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_garbled_check") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.084, -0.082, -0.080", "-0.080, -0.O78, -0.076", "-0.076, -0.074, -0.072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039");
                }
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_short_check") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    index_1("0.05, 0.1");
                    index_2("0.05, 0.0999");
                    values("-0.084, -0.082", "-0.080, -0.078");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039");
                }
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_check_over_load") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_over_load") {
                    values("-0.084, -0.082, -0.080", "-0.080, -0.078, -0.076", "-0.076, -0.074, -0.072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039");
                }
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_turned_check") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_turned") {
                    values("-0.084, -0.080, -0.076", "-0.082, -0.078, -0.074", "-0.080, -0.076, -0.072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039");
                }
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_pulse") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.084, -0.082, -0.080", "-0.080, -0.078, -0.076", "-0.076, -0.074, -0.072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3x3") {
                    values("-0.051, -0.049, -0.047", "-0.047, -0.045, -0.043", "-0.043, -0.041, -0.039");
                }
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
    cell ("lbd_empty_check") {
        area : 10.0;
        cell_leakage_power : 0.5;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-0.084, -0.082, -0.080", "-0.080, -0.078, -0.076", "-0.076, -0.074, -0.072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values("0.080, 0.085, 0.090", "0.085, 0.089, 0.095", "0.090, 0.095, 0.100");
                }
                rise_transition ("delay_3x3") {
                    values("0.040, 0.042, 0.044", "0.041, 0.044, 0.046", "0.042, 0.046, 0.048");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("0.031, 0.031, 0.031", "0.031, 0.032, 0.033", "0.031, 0.031, 0.031");
                }
            }
        }
    }
}
