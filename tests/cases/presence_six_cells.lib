/* Test input written for the presence check (uvhat/checks/presence.py).     */
/* It holds the header of a merged validation library and an empty group of */
/* each of the six cells, because the check reads only the cell names.      */
library ("sky130_fd_sc_hd__tt_100C_1v80_extracted_validate") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_100C_1v80";
    operating_conditions ("tt_100C_1v80") {
        process : 1;
        temperature : 100;
        voltage : 1.8;
    }
    cell ("sky130_fd_sc_hd__dfrtp_4") {
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
    }
    cell ("sky130_fd_sc_hd__sdlclkp_4") {
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
    }
    cell ("sky130_fd_sc_hd__edfxtp_1") {
    }
}
