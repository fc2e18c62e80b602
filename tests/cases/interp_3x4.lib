/* Test input written for the OpenSTA interpolation test of uvhat.tables.     */
/* Table values are synthetic: v = a + b*x1 + c*x2 + e*x1*x1 + f*x2*x2 +      */
/* g*x1*x2 in ns, with x1 the input transition and x2 the load, so that the   */
/* four corners of each table differ and the surface is not bilinear.         */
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
        area : 4.0;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002;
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
                    values ("0.0544053, 0.0715702, 0.1780578, 0.7325931", \
                            "0.0682620, 0.0857599, 0.1943729, 0.7624736", \
                            "0.2790228, 0.3005989, 0.4352418, 1.1694856");
                }
                cell_fall ("del_1_3_4") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00319137, 0.0203697, 0.130015");
                    values ("0.0639550, 0.0754871, 0.1470457, 0.5203542", \
                            "0.0846867, 0.0964307, 0.1693418, 0.5512828", \
                            "0.4001735, 0.4145127, 0.5039883, 0.9916568");
                }
                rise_transition ("del_1_3_4") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00319137, 0.0203697, 0.130015");
                    values ("0.0257955, 0.0558749, 0.2464986, 1.4075833", \
                            "0.0281434, 0.0579503, 0.2468351, 1.3968208", \
                            "0.0774240, 0.1038943, 0.2714818, 1.2855321");
                }
                fall_transition ("del_1_3_4") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00319137, 0.0203697, 0.130015");
                    values ("0.0179275, 0.0326868, 0.1258675, 0.6789015", \
                            "0.0200432, 0.0346511, 0.1268657, 0.6737336", \
                            "0.0623743, 0.0751285, 0.1555113, 0.6268595");
                }
            }
        }
    }
}
