/* Made for the tests: a Liberty of the two monitor flops, in the form the characterizer will write them:
   each monitor output (ERR, WARN) without a function, rising on the clock's falling edge,
   falling on its rising edge and on the clear; edff_r's D has the shadow's hold after the clock
   falls (hold_falling); the window and guard band as cell attributes. Figures are made up, near
   dffr_1's at tt; delay tables 2 x 2 over (input transition 0.01, 0.1 ns) x (load 0.001, 0.01 pF). */
library ("poly_sentry__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    define (ps_window_open_rise, cell, float);
    define (ps_window_open_fall, cell, float);
    define (ps_window_close_rise, cell, float);
    define (ps_window_close_fall, cell, float);
    define (ps_guard_open_rise, cell, float);
    define (ps_guard_open_fall, cell, float);
    define (ps_guard_close_rise, cell, float);
    define (ps_guard_close_fall, cell, float);
    define (ps_guard_quiet_rise, cell, float);
    define (ps_guard_quiet_fall, cell, float);
    cell ("poly_sentry__edff_r") {
        area : 43.792;
        ps_window_open_rise : 0.08;
        ps_window_open_fall : 0.1;
        ps_window_close_rise : 0.12;
        ps_window_close_fall : 0.15;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("0.25");
                }
                fall_constraint ("scalar") {
                    values ("0.45");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("-0.05");
                }
                fall_constraint ("scalar") {
                    values ("-0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("scalar") {
                    values ("0.06");
                }
                fall_constraint ("scalar") {
                    values ("0.04");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("scalar") {
                    values ("-0.12");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("scalar") {
                    values ("0.33");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.15;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.33, 0.37", \
                           "0.35, 0.4");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.09", \
                           "0.07, 0.12");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.36, 0.4", \
                           "0.38, 0.43");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.04, 0.08", \
                           "0.06, 0.11");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.29, 0.33", \
                           "0.31, 0.36");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.04, 0.08", \
                           "0.06, 0.11");
                }
            }
        }
        pin ("ERR") {
            direction : "output";
            max_capacitance : 0.15;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.15, 0.19", \
                           "0.17, 0.22");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.06, 0.1", \
                           "0.08, 0.13");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.1, 0.14", \
                           "0.12, 0.17");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.03, 0.07", \
                           "0.05, 0.1");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.12, 0.16", \
                           "0.14, 0.19");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.03, 0.07", \
                           "0.05, 0.1");
                }
            }
        }
    }

    cell ("poly_sentry__canary_r") {
        area : 56.304;
        ps_guard_open_rise : 0.62;
        ps_guard_open_fall : 0.71;
        ps_guard_close_rise : 0.25;
        ps_guard_close_fall : 0.45;
        ps_guard_quiet_rise : 0.9;
        ps_guard_quiet_fall : 1.0;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("0.25");
                }
                fall_constraint ("scalar") {
                    values ("0.45");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("-0.05");
                }
                fall_constraint ("scalar") {
                    values ("-0.1");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("scalar") {
                    values ("-0.12");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("scalar") {
                    values ("0.33");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.15;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.33, 0.37", \
                           "0.35, 0.4");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.09", \
                           "0.07, 0.12");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.36, 0.4", \
                           "0.38, 0.43");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.04, 0.08", \
                           "0.06, 0.11");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.29, 0.33", \
                           "0.31, 0.36");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.04, 0.08", \
                           "0.06, 0.11");
                }
            }
        }
        pin ("WARN") {
            direction : "output";
            max_capacitance : 0.15;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.16, 0.2", \
                           "0.18, 0.23");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.06, 0.1", \
                           "0.08, 0.13");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.11, 0.15", \
                           "0.13, 0.18");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.03, 0.07", \
                           "0.05, 0.1");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.13, 0.17", \
                           "0.15, 0.2");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.03, 0.07", \
                           "0.05, 0.1");
                }
            }
        }
    }
}
