/* Hand-made Liberty for tests/mapping.test: buf_1, inv_1, nand2_1, nor2_1 and a2111oi_1,
   on which the three designs of the mapping bench map and prove.
   Written by hand for the test, not characterised: 2 x 2 tables with plausible values (larger
   with slew and load; the slower edge where transistors are stacked; the two-stage buffer
   slower than the inverter), so that abc's mapper has delays and areas to weigh. */
library (mapping_hand) {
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
    default_max_transition : 1.5;
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.8");
        index_2 ("0.001, 0.04");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.048, 0.352", "0.176, 0.528");
                }
                cell_fall (del_2_2) {
                    values ("0.032, 0.224", "0.112, 0.368");
                }
                rise_transition (del_2_2) {
                    values ("0.048, 0.640", "0.192, 0.720");
                }
                fall_transition (del_2_2) {
                    values ("0.032, 0.400", "0.144, 0.464");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.033, 0.242", "0.121, 0.363");
                }
                cell_fall (del_2_2) {
                    values ("0.030, 0.210", "0.105, 0.345");
                }
                rise_transition (del_2_2) {
                    values ("0.033, 0.440", "0.132, 0.495");
                }
                fall_transition (del_2_2) {
                    values ("0.030, 0.375", "0.135, 0.435");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.033, 0.242", "0.121, 0.363");
                }
                cell_fall (del_2_2) {
                    values ("0.030, 0.210", "0.105, 0.345");
                }
                rise_transition (del_2_2) {
                    values ("0.033, 0.440", "0.132, 0.495");
                }
                fall_transition (del_2_2) {
                    values ("0.030, 0.375", "0.135, 0.435");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.054, 0.396", "0.198, 0.594");
                }
                cell_fall (del_2_2) {
                    values ("0.022, 0.154", "0.077, 0.253");
                }
                rise_transition (del_2_2) {
                    values ("0.054, 0.720", "0.216, 0.810");
                }
                fall_transition (del_2_2) {
                    values ("0.022, 0.275", "0.099, 0.319");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.054, 0.396", "0.198, 0.594");
                }
                cell_fall (del_2_2) {
                    values ("0.022, 0.154", "0.077, 0.253");
                }
                rise_transition (del_2_2) {
                    values ("0.054, 0.720", "0.216, 0.810");
                }
                fall_transition (del_2_2) {
                    values ("0.022, 0.275", "0.099, 0.319");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a2111oi_1") {
        area : 8.76;
        pin ("A1") {
            direction : input;
            capacitance : 0.0024;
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
                cell_rise (del_2_2) {
                    values ("0.090, 0.660", "0.330, 0.990");
                }
                cell_fall (del_2_2) {
                    values ("0.026, 0.182", "0.091, 0.299");
                }
                rise_transition (del_2_2) {
                    values ("0.090, 1.200", "0.360, 1.350");
                }
                fall_transition (del_2_2) {
                    values ("0.026, 0.325", "0.117, 0.377");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.090, 0.660", "0.330, 0.990");
                }
                cell_fall (del_2_2) {
                    values ("0.026, 0.182", "0.091, 0.299");
                }
                rise_transition (del_2_2) {
                    values ("0.090, 1.200", "0.360, 1.350");
                }
                fall_transition (del_2_2) {
                    values ("0.026, 0.325", "0.117, 0.377");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.090, 0.660", "0.330, 0.990");
                }
                cell_fall (del_2_2) {
                    values ("0.026, 0.182", "0.091, 0.299");
                }
                rise_transition (del_2_2) {
                    values ("0.090, 1.200", "0.360, 1.350");
                }
                fall_transition (del_2_2) {
                    values ("0.026, 0.325", "0.117, 0.377");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.090, 0.660", "0.330, 0.990");
                }
                cell_fall (del_2_2) {
                    values ("0.026, 0.182", "0.091, 0.299");
                }
                rise_transition (del_2_2) {
                    values ("0.090, 1.200", "0.360, 1.350");
                }
                fall_transition (del_2_2) {
                    values ("0.026, 0.325", "0.117, 0.377");
                }
            }
            timing () {
                related_pin : "D1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_2_2) {
                    values ("0.090, 0.660", "0.330, 0.990");
                }
                cell_fall (del_2_2) {
                    values ("0.026, 0.182", "0.091, 0.299");
                }
                rise_transition (del_2_2) {
                    values ("0.090, 1.200", "0.360, 1.350");
                }
                fall_transition (del_2_2) {
                    values ("0.026, 0.325", "0.117, 0.377");
                }
            }
        }
    }
}
