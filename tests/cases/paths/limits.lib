library ("limits") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_1v80;
    lu_table_template ("delay_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            max_transition : 0.5;
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.080, 0.900", \
                        "0.200, 1.000");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.064, 0.720", \
                        "0.160, 0.800");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.600", \
                        "0.100, 0.650");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.021, 0.420", \
                        "0.070, 0.455");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            max_transition : 0.5;
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.080, 0.700", \
                        "0.200, 0.800");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.064, 0.560", \
                        "0.160, 0.640");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.020, 0.900", \
                        "0.090, 0.950");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.014, 0.630", \
                        "0.063, 0.665");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_4") {
        area : 7.5;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
            max_transition : 0.5;
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.02");
                    values ("0.100, 0.140", \
                        "0.250, 0.300");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.02");
                    values ("0.080, 0.112", \
                        "0.200, 0.240");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.02");
                    values ("0.020, 0.060", \
                        "0.080, 0.120");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.02");
                    values ("0.014, 0.042", \
                        "0.056, 0.084");
                }
            }
        }
    }
}
