/* Hand-made Liberty for tests/arcdiff.test, written as strand-scout writes its library: one
   timing group per sensitising state (with `when`) and one per sense without `when`. Tables are
   scalars written by hand, not characterised. hand_mux2i's S -> Y is non-unate, written as a
   positive_unate and a negative_unate group; hand_xor2's inputs are non_unate in one group each;
   hand_ebufn has three_state_enable and three_state_disable arcs. */
library (arcdiff_hand) {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    cell ("hand_mux2i") {
        area : 1;
        pin ("A0") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!((A0&!S)|(A1&S))";
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!S";
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "S";
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A0&!A1";
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A0&A1";
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
        }
    }
    cell ("hand_xor2") {
        area : 1;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "(A&!B)|(!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
        }
    }
    cell ("hand_ebufn") {
        area : 1;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise (scalar) {
                    values ("0.1");
                }
                cell_fall (scalar) {
                    values ("0.1");
                }
                rise_transition (scalar) {
                    values ("0.1");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
            }
        }
    }
}
