/* Test input of the independent constraint check (uvhat/checks/constraint.py): */
/* sky130_fd_sc_hd__dlxtp_1 at tt_100C_1v80 with synthetic constraint values   */
/* v = a + 0.02 i + 0.001 j ns at row i and column j, a = 0.1 for the          */
/* setup_falling rise_constraint, 0.5 for its fall_constraint and -0.05 for    */
/* the hold_falling fall_constraint. setup_falling holds both tables on 9 by   */
/* 12 points; hold_falling holds fall_constraint alone on 3 by 3 points.       */
library ("constraint_dlxtp_1") {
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
    lu_table_template ("vio_9_12") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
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
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable  : "GATE";
        }
        pin ("D") {
            direction   : "input";
            capacitance : 0.0019;
            timing () {
                related_pin                 : "GATE";
                timing_type                 : "setup_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_9_12") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.015, 0.0225, 0.034, 0.05, 0.08, 0.1325, 0.2, 0.3, 0.5, 1, 1.5");
                    values ( \
                        "0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060, 0.1070, 0.1080, 0.1090, 0.1100, 0.1110", \
                        "0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260, 0.1270, 0.1280, 0.1290, 0.1300, 0.1310", \
                        "0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460, 0.1470, 0.1480, 0.1490, 0.1500, 0.1510", \
                        "0.1600, 0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660, 0.1670, 0.1680, 0.1690, 0.1700, 0.1710", \
                        "0.1800, 0.1810, 0.1820, 0.1830, 0.1840, 0.1850, 0.1860, 0.1870, 0.1880, 0.1890, 0.1900, 0.1910", \
                        "0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060, 0.2070, 0.2080, 0.2090, 0.2100, 0.2110", \
                        "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260, 0.2270, 0.2280, 0.2290, 0.2300, 0.2310", \
                        "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460, 0.2470, 0.2480, 0.2490, 0.2500, 0.2510", \
                        "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660, 0.2670, 0.2680, 0.2690, 0.2700, 0.2710");
                }
                fall_constraint ("vio_9_12") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.015, 0.0225, 0.034, 0.05, 0.08, 0.1325, 0.2, 0.3, 0.5, 1, 1.5");
                    values ( \
                        "0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060, 0.5070, 0.5080, 0.5090, 0.5100, 0.5110", \
                        "0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260, 0.5270, 0.5280, 0.5290, 0.5300, 0.5310", \
                        "0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460, 0.5470, 0.5480, 0.5490, 0.5500, 0.5510", \
                        "0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660, 0.5670, 0.5680, 0.5690, 0.5700, 0.5710", \
                        "0.5800, 0.5810, 0.5820, 0.5830, 0.5840, 0.5850, 0.5860, 0.5870, 0.5880, 0.5890, 0.5900, 0.5910", \
                        "0.6000, 0.6010, 0.6020, 0.6030, 0.6040, 0.6050, 0.6060, 0.6070, 0.6080, 0.6090, 0.6100, 0.6110", \
                        "0.6200, 0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260, 0.6270, 0.6280, 0.6290, 0.6300, 0.6310", \
                        "0.6400, 0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460, 0.6470, 0.6480, 0.6490, 0.6500, 0.6510", \
                        "0.6600, 0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660, 0.6670, 0.6680, 0.6690, 0.6700, 0.6710");
                }
            }
            timing () {
                related_pin                 : "GATE";
                timing_type                 : "hold_falling";
                violation_delay_degrade_pct : 10;
                fall_constraint ("vio_3_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ( \
                        "-0.0500, -0.0490, -0.0480", \
                        "-0.0300, -0.0290, -0.0280", \
                        "-0.0100, -0.0090, -0.0080");
                }
            }
        }
        pin ("GATE") {
            direction   : "input";
            clock       : "true";
            capacitance : 0.0017;
        }
        pin ("Q") {
            direction : "output";
            function  : "IQ";
            timing () {
                related_pin  : "D";
                timing_type  : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.169383");
                    values ( \
                        "0.2500, 1.2000", \
                        "0.4000, 1.3500");
                }
            }
        }
    }
}
