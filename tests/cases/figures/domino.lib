/* Buffers and broken cells on a 3 by 3 grid, in ns, pF, nW and V */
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
}
