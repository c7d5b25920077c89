/* Hand-made Liberty for tests/paths.test: inv_1 and fa_1, every table one value at all four
   corners, so that a path's delay is the sum of its stages' values whatever the slews and loads.
   Written by hand for the test, not characterised. fa_1's A -> SUM and B -> SUM each have a
   positive_unate and a negative_unate group without `when`, as the kit's Liberty writes them,
   with different values, so the test can tell which sense OpenSTA takes from the constants on
   the side inputs. COUT has its function and no arc: the chains leave it unconnected. */
library (paths_fa) {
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
    default_operating_conditions : "typ";
    operating_conditions ("typ") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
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
    wire_load ("heavy") {
        capacitance : 0.01;
        resistance : 0;
        slope : 5;
        fanout_length (1, 5);
    }
    default_wire_load : "heavy";
    default_wire_load_mode : top;
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.8");
        index_2 ("0.001, 0.04");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0020;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.030, 0.030", "0.030, 0.030");
                }
                cell_fall (del_2_2) {
                    values ("0.020, 0.020", "0.020, 0.020");
                }
                rise_transition (del_2_2) {
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition (del_2_2) {
                    values ("0.040, 0.040", "0.040, 0.040");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.02;
        pin ("A") {
            direction : input;
            capacitance : 0.0020;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0020;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.0020;
        }
        pin ("COUT") {
            direction : output;
            function : "(A&B) | (A&CIN) | (B&CIN)";
        }
        pin ("SUM") {
            direction : output;
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.100, 0.100", "0.100, 0.100");
                }
                cell_fall (del_2_2) {
                    values ("0.120, 0.120", "0.120, 0.120");
                }
                rise_transition (del_2_2) {
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition (del_2_2) {
                    values ("0.040, 0.040", "0.040, 0.040");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.300, 0.300", "0.300, 0.300");
                }
                cell_fall (del_2_2) {
                    values ("0.350, 0.350", "0.350, 0.350");
                }
                rise_transition (del_2_2) {
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition (del_2_2) {
                    values ("0.040, 0.040", "0.040, 0.040");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.200, 0.200", "0.200, 0.200");
                }
                cell_fall (del_2_2) {
                    values ("0.250, 0.250", "0.250, 0.250");
                }
                rise_transition (del_2_2) {
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition (del_2_2) {
                    values ("0.040, 0.040", "0.040, 0.040");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.400, 0.400", "0.400, 0.400");
                }
                cell_fall (del_2_2) {
                    values ("0.450, 0.450", "0.450, 0.450");
                }
                rise_transition (del_2_2) {
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition (del_2_2) {
                    values ("0.040, 0.040", "0.040, 0.040");
                }
            }
        }
    }
}
