/* Test input written for the readers check (uvhat/checks/readers.py); its  */
/* numbers are not characterised. The six cells carry the pins, functions,  */
/* ff, latch and statetable groups and clock-gate attributes that the uvhat */
/* Liberty writer writes, quoted where the writer leaves the words bare.     */
/* Areas are the kit LEF sizes as uvhat/kit.py                               */
/* reads them. Every index and value of the tables is a placeholder.       */
library ("readers_six_cells") {
    define (violation_delay_degrade_pct, timing, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_100C_1v80";
    operating_conditions ("tt_100C_1v80") {
        process : 1;
        temperature : 100;
        voltage : 1.8;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    driver_model : "ramp";

    /* templates */
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.1, 1");
        index_2 ("0, 0.5, 1");
        values ( \
            "0, 0.08, 0.17", \
            "0, 0.83, 1.67");
    }

    /* flop with active-low clear */
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "-0.1, -0.05", \
                        "-0.1, -0.05");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "-0.1, -0.05", \
                        "-0.1, -0.05");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
    }

    /* positive latch */
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "-0.1, -0.05", \
                        "-0.1, -0.05");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "-0.1, -0.05", \
                        "-0.1, -0.05");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
            }
        }
    }

    /* clock gate */
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5168;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            clock_gate_clock_pin : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "-0.1, -0.05", \
                        "-0.1, -0.05");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "-0.1, -0.05", \
                        "-0.1, -0.05");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock_gate_out_pin : "true";
            state_function : "(CLK*M0)";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.2, 0.5", \
                        "0.3, 0.6");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.2, 0.5", \
                        "0.3, 0.6");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
    }

    /* clock gate with test enable */
    cell ("sky130_fd_sc_hd__sdlclkp_4") {
        area : 22.5216;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        statetable ("CLK GATE SCE", "M0") {
            table : "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            clock_gate_clock_pin : "true";
            capacitance : 0.004;
            rise_capacitance : 0.004;
            fall_capacitance : 0.004;
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock_gate_out_pin : "true";
            state_function : "(CLK*M0)";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.2, 0.5", \
                        "0.3, 0.6");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.2, 0.5", \
                        "0.3, 0.6");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
        pin ("SCE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            clock_gate_test_pin : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
        }
    }

    /* scan flop */
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.2752;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("SCE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
    }

    /* enable flop */
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        area : 30.0288;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.1, 1");
                    values ( \
                        "0.1, 0.2", \
                        "0.1, 0.2");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.3, 0.6", \
                        "0.4, 0.7");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.1");
                    values ( \
                        "0.05, 0.4", \
                        "0.05, 0.4");
                }
            }
        }
    }
}
