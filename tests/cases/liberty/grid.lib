library (grid) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template (slew_load) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template (load_slew) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("0.001, 0.002, 0.004, 0.008");
        index_2 ("0.1, 0.3, 0.7");
    }
    power_lut_template (power_slew) {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    cell (grid_slew_load) {
        /* braces in comments { and strings are not groups */
        pin (A) {
            direction : input;
            capacitance : 0.002;
            internal_power () {
                when : "{";
                rise_power (power_slew) {
                    index_1 ("0.1, 0.7");
                    values ("0.5, 0.6");
                }
            }
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (slew_load) {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("0.001, 0.002, 0.004, 0.008");
                    values ("1, 2, 4, 7", \
                            "3, 5, 8, 12", \
                            "6, 9, 13, 19");
                }
            }
        }
    }
    cell (grid_load_slew) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (load_slew) {
                    values ("1, 3, 6", \
                            "2, 5, 9", \
                            "4, 8, 13", \
                            "7, 12, 19");
                }
            }
        }
    }
}
