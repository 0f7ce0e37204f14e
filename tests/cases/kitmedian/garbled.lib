library (arcs) {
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
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.005, 0.1");
    }
    lu_table_template (load_slew) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("0.001, 0.002, 0.004, 0.008");
        index_2 ("0.1, 0.3, 0.7");
    }
    /* load first, four loads, so that the middle of the load axis is its second knot */
    cell (sky130_fd_sc_hd__inv_8) {
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (load_slew) {
                    values ("1, 3, 6", "2, 5x, 9", "4, 8, 13", "7, 12, 19");
                }
                rise_transition (load_slew) {
                    values ("11, 13, 16", "12, 15, 19", "14, 18, 23", "17, 22, 29");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__nand3_1) {
        pin (Y) {
            direction : output;
            function : "!(A&B&C)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (slew_load) {
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__mux2_1) {
        pin (X) {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "S";
                timing_sense : non_unate;
                cell_fall (slew_load) {
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                fall_transition (slew_load) {
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__dlxtp_1) {
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : falling_edge;
                cell_rise (slew_load) {
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                rise_transition (slew_load) {
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__a211oi_2) {
        pin (Y) {
            direction : output;
            function : "!((A1&A2) | B1 | C1)";
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                cell_fall (slew_load) {
                    values ("1, 2, 3", "4, 5, 6", "0, 8, 9");
                }
                fall_transition (slew_load) {
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
}
