/* Hand-made Liberty for tests/paths.test: the two cells of tests/cases/paths_chain3.v (inv_1
   twice, a2111oi_1 through A1) with 2 x 2 tables whose four corners all differ. Written by hand
   for the test, not characterised. a2111oi_1's A1 -> Y has a group with `when` (the state the chain ties) and
   a group without `when` whose entries are all larger, as a worst-over-states group is, so the
   test can tell which one OpenSTA uses. The library names a default_wire_load with large wire
   capacitance, so the hand sum (pin capacitance only) shows that no wire is added. */
library (paths_hand) {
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
            capacitance : 0.0023;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0022;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.030, 0.220", "0.110, 0.330");
                }
                cell_fall (del_2_2) {
                    values ("0.020, 0.140", "0.070, 0.230");
                }
                rise_transition (del_2_2) {
                    values ("0.030, 0.400", "0.120, 0.450");
                }
                fall_transition (del_2_2) {
                    values ("0.020, 0.250", "0.090, 0.290");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a2111oi_1") {
        area : 8.76;
        pin ("A1") {
            direction : input;
            capacitance : 0.0023;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0021;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("D1") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A2&!B1&!C1&!D1";
                sdf_cond : "A2 & !B1 & !C1 & !D1";
                cell_rise (del_2_2) {
                    values ("0.060, 0.700", "0.150, 0.820");
                }
                cell_fall (del_2_2) {
                    values ("0.030, 0.160", "0.060, 0.230");
                }
                rise_transition (del_2_2) {
                    values ("0.070, 1.100", "0.160, 1.150");
                }
                fall_transition (del_2_2) {
                    values ("0.020, 0.220", "0.080, 0.260");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.090, 0.900", "0.200, 1.000");
                }
                cell_fall (del_2_2) {
                    values ("0.045, 0.200", "0.085, 0.280");
                }
                rise_transition (del_2_2) {
                    values ("0.100, 1.300", "0.210, 1.350");
                }
                fall_transition (del_2_2) {
                    values ("0.030, 0.270", "0.100, 0.310");
                }
            }
        }
    }
}
