/* Test input written for the OpenSTA interpolation test of uvhat.tables. */
/* Table values are a 3 by 4 subset (rows 1, 4, 7 and columns 1, 3, 5, 7) of  */
/* sky130_fd_sc_hd__buf_1 A to X in the kit's tt_025C_1v80 Liberty.            */
library ("interp_3x4") {
    technology ("cmos");
    delay_model                    : "table_lookup";
    time_unit                      : "1ns";
    voltage_unit                   : "1V";
    current_unit                   : "1mA";
    pulling_resistance_unit        : "1kohm";
    leakage_power_unit             : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise       : 50.0;
    input_threshold_pct_fall       : 50.0;
    output_threshold_pct_rise      : 50.0;
    output_threshold_pct_fall      : 50.0;
    slew_lower_threshold_pct_rise  : 20.0;
    slew_lower_threshold_pct_fall  : 20.0;
    slew_upper_threshold_pct_rise  : 80.0;
    slew_upper_threshold_pct_fall  : 80.0;
    slew_derate_from_library       : 1.0;
    nom_process                    : 1.0;
    nom_temperature                : 25.0;
    nom_voltage                    : 1.8;
    default_operating_conditions   : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process     : 1.0;
        temperature : 25.0;
        voltage     : 1.8;
    }

    lu_table_template ("del_1_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }

    cell ("interp_buf") {
        area : 3.7536;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002103;
        }
        pin ("Z") {
            direction : "output";
            function  : "A";
            timing () {
                related_pin    : "A";
                timing_sense   : "positive_unate";
                timing_type    : "combinational";
                cell_rise ("del_1_3_4") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00319137, 0.0203697, 0.130015");
                    values ("0.0490569, 0.0717435, 0.2075838, 1.0684844", \
                            "0.0819207, 0.1049964, 0.2421219, 1.1038942", \
                            "0.1292959, 0.1638067, 0.3024876, 1.1667728");
                }
                cell_fall ("del_1_3_4") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00319137, 0.0203697, 0.130015");
                    values ("0.0593383, 0.0749824, 0.1492992, 0.6061452", \
                            "0.1077616, 0.1237785, 0.1985575, 0.6562919", \
                            "0.3559006, 0.3859527, 0.4788887, 0.9385767");
                }
                rise_transition ("del_1_3_4") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00319137, 0.0203697, 0.130015");
                    values ("0.0199796, 0.0500678, 0.2462960, 1.4976728", \
                            "0.0215548, 0.0507718, 0.2473741, 1.4980543", \
                            "0.0467759, 0.0709174, 0.2482231, 1.4938381");
                }
                fall_transition ("del_1_3_4") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00319137, 0.0203697, 0.130015");
                    values ("0.0148871, 0.0295451, 0.1221799, 0.7299648", \
                            "0.0160523, 0.0303481, 0.1213409, 0.7299997", \
                            "0.0437670, 0.0604570, 0.1373515, 0.7278568");
                }
            }
        }
    }
}
