/* The two buffers of domino.lib, with their setups and holds, in ps, fF, pW and mV */
library ("figures_domino") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1.0, "ff");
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
        index_1("50, 100, 200");
        index_2("2, 5, 8");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("50, 100, 200");
        index_2("50, 100, 200");
    }
    /* energies are in fF times mV squared, 1e-21 J */
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("50, 100, 200");
        index_2("2, 5, 8");
    }
    cell ("lbd_fbuf_1") {
        area : 32.5;
        cell_leakage_power : 650;
        leakage_power () {
            value : 860;
            when : "!CLK&!A";
        }
        leakage_power () {
            value : 1.7;
            when : "CLK&A";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 7.9;
            rise_capacitance : 7.9;
            fall_capacitance : 7.8;
        }
        pin ("A") {
            direction : "input";
            capacitance : 5.8;
            rise_capacitance : 5.8;
            fall_capacitance : 2.9;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("-84, -82, -80", "-80, -78, -76", "-76, -74, -72");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values("-51, -49, -47", "-47, -45, -43", "-43, -41, -39");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 1.4;
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 1.3;
            rise_capacitance : 1.3;
            fall_capacitance : 1.3;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values("90, 100, 110", "100, 111, 120", "110, 120, 130");
                }
                rise_transition ("delay_3x3") {
                    values("30, 40, 50", "31, 41, 51", "32, 42, 52");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational_rise";
                cell_rise ("delay_3x3") {
                    values("80, 90, 100", "85, 93, 105", "90, 100, 110");
                }
                rise_transition ("delay_3x3") {
                    values("30, 40, 50", "32, 43, 52", "34, 44, 54");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("delay_3x3") {
                    values("200, 210, 220", "210, 222, 230", "220, 230, 240");
                }
                fall_transition ("delay_3x3") {
                    values("50, 60, 70", "51, 62, 71", "52, 62, 72");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_3x3") {
                    values("20e6, 20e6, 20e6", "20e6, 21e6, 22e6", "20e6, 20e6, 20e6");
                }
                fall_power ("energy_3x3") {
                    values("66e6, 66e6, 66e6", "66e6, 67e6, 68e6", "66e6, 66e6, 66e6");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("29e6, 29e6, 29e6", "29e6, 30e6, 31e6", "29e6, 29e6, 29e6");
                }
            }
        }
    }
    cell ("lbd_buf_1") {
        area : 23.75;
        cell_leakage_power : 470;
        leakage_power () {
            value : 706.5;
            when : "!A|!CLK";
        }
        leakage_power () {
            value : 2.4;
            when : "CLK&A";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 6.9;
            rise_capacitance : 6.9;
            fall_capacitance : 6.8;
        }
        pin ("A") {
            direction : "input";
            capacitance : 3.5;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3x3") {
                    values("63, 65, 67", "67, 69, 71", "71, 73, 75");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values("-83, -81, -79", "-79, -77, -75", "-75, -73, -71");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 2.7;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values("80, 85, 90", "85, 89, 95", "90, 95, 100");
                }
                rise_transition ("delay_3x3") {
                    values("40, 42, 44", "41, 44, 46", "42, 46, 48");
                }
                cell_fall ("delay_3x3") {
                    values("60, 65, 70", "65, 70, 75", "70, 75, 80");
                }
                fall_transition ("delay_3x3") {
                    values("35, 38, 41", "37, 40, 43", "39, 42, 45");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("delay_3x3") {
                    values("140, 142, 144", "144, 146, 148", "148, 150, 152");
                }
                fall_transition ("delay_3x3") {
                    values("37, 38, 39", "38, 39, 40", "39, 40, 41");
                }
            }
            internal_power () {
                related_pin : "CLK";
                fall_power ("energy_3x3") {
                    values("56e6, 56e6, 56e6", "56e6, 57e6, 58e6", "56e6, 56e6, 56e6");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values("31e6, 31e6, 31e6", "31e6, 32e6, 33e6", "31e6, 31e6, 31e6");
                }
                fall_power ("energy_3x3") {
                    values("78e6, 78e6, 78e6", "78e6, 79e6, 80e6", "78e6, 78e6, 78e6");
                }
            }
        }
    }
}
