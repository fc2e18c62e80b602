/* Test input of the independent constraint check (uvhat/checks/constraint.py): */
/* sky130_fd_sc_hd__dfrtp_4 at tt_100C_1v80 with synthetic constraint values   */
/* v = a + 0.02 i + 0.001 j ns at row i and column j, a = -0.3 for the         */
/* recovery_rising rise_constraint and 0.4 for the removal_rising one. The     */
/* min_pulse_width tables have one axis: CLK's rise_constraint is 0.2 ns and   */
/* its fall_constraint 0.22 ns at 0.01 ns, RESET_B's fall_constraint 0.3 ns,   */
/* and each is the narrowest pulse (slew / 0.6) at 0.5 ns and 1.5 ns.          */
library ("constraint_dfrtp_4") {
    define (violation_delay_degrade_pct, timing, string);
    technology ("cmos");
    delay_model                    : "table_lookup";
    time_unit                      : "1ns";
    voltage_unit                   : "1V";
    current_unit                   : "1mA";
    pulling_resistance_unit        : "1kohm";
    leakage_power_unit             : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise       : 50;
    input_threshold_pct_fall       : 50;
    output_threshold_pct_rise      : 50;
    output_threshold_pct_fall      : 50;
    slew_lower_threshold_pct_rise  : 20;
    slew_lower_threshold_pct_fall  : 20;
    slew_upper_threshold_pct_rise  : 80;
    slew_upper_threshold_pct_fall  : 80;
    slew_derate_from_library       : 1;
    nom_process                    : 1;
    nom_temperature                : 100;
    nom_voltage                    : 1.8;
    default_operating_conditions   : "tt_100C_1v80";
    operating_conditions ("tt_100C_1v80") {
        process     : 1;
        temperature : 100;
        voltage     : 1.8;
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776;
        ff ("IQ", "IQ_N") {
            clear      : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction   : "input";
            clock       : "true";
            capacitance : 0.0018;
            timing () {
                related_pin                 : "CLK";
                timing_type                 : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ( \
                        "0.2000, 0.8333333333, 2.5");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ( \
                        "0.2200, 0.8333333333, 2.5");
                }
            }
        }
        pin ("D") {
            direction   : "input";
            capacitance : 0.0021;
        }
        pin ("Q") {
            direction : "output";
            function  : "IQ";
            timing () {
                related_pin  : "CLK";
                timing_type  : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.58137");
                    values ( \
                        "0.3500, 1.2000", \
                        "0.5000, 1.3500");
                }
            }
        }
        pin ("RESET_B") {
            direction   : "input";
            capacitance : 0.0038;
            timing () {
                related_pin                 : "CLK";
                timing_type                 : "recovery_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ( \
                        "-0.3000, -0.2990, -0.2980", \
                        "-0.2800, -0.2790, -0.2780", \
                        "-0.2600, -0.2590, -0.2580");
                }
            }
            timing () {
                related_pin                 : "CLK";
                timing_type                 : "removal_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ( \
                        "0.4000, 0.4010, 0.4020", \
                        "0.4200, 0.4210, 0.4220", \
                        "0.4400, 0.4410, 0.4420");
                }
            }
            timing () {
                related_pin                 : "RESET_B";
                timing_type                 : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ( \
                        "0.3000, 0.8333333333, 2.5");
                }
            }
        }
    }
}
