library (buffer) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);

    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions (typical) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : typical;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);

    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;

    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.05");
    }

    cell (sky130_fd_sc_hd__buf_1) {
        area : 3.75;
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (A) {
            direction : input;
            capacitance : 0.0021;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) {
                    values ("0.07, 0.31", "0.12, 0.38");
                }
                rise_transition (delay_2x2) {
                    values ("0.02, 0.44", "0.06, 0.46");
                }
                cell_fall (delay_2x2) {
                    values ("0.10, 0.30", "0.18, 0.39");
                }
                fall_transition (delay_2x2) {
                    values ("0.02, 0.25", "0.05, 0.27");
                }
            }
        }
    }
}
