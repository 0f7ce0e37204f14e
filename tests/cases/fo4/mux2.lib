library (mux2) {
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
    cell (sky130_fd_sc_hd__mux2_1) {
        pin (A0) {
            direction : input;
            capacitance : 0.001558;
        }
        pin (S) {
            direction : input;
            capacitance : 0.003402;
        }
        pin (X) {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                cell_rise (scalar) { values ("0.15"); }
                rise_transition (scalar) { values ("0.05"); }
                cell_fall (scalar) { values ("0.25"); }
                fall_transition (scalar) { values ("0.06"); }
            }
            /* the negative group comes first, so that neither the first nor the last group is right for both senses */
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                cell_rise (scalar) { values ("0.42"); }
                rise_transition (scalar) { values ("0.09"); }
                cell_fall (scalar) { values ("0.52"); }
                fall_transition (scalar) { values ("0.11"); }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                cell_rise (scalar) { values ("0.21"); }
                rise_transition (scalar) { values ("0.07"); }
                cell_fall (scalar) { values ("0.31"); }
                fall_transition (scalar) { values ("0.08"); }
            }
        }
    }
}
