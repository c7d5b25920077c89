/* A minimal Liberty header written for tests/corner.test: every attribute the corner stage
   needs, with values unlike the kit's so a test can tell them apart. The cell after the
   header is deliberately garbled: the corner stage must stop reading at its `cell (`. */
library ("case_tt_027C_1v70") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.25;
    default_operating_conditions : "case_oc";
    operating_conditions ("other_oc") {
        voltage : 9.0;
        process : 1.0;
        temperature : 99.0;
    }
    operating_conditions ("case_oc") {
        voltage : 1.70;
        process : 1.0;
        temperature : 27.0;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.70);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1.70);
    voltage_map("VNB", 0.0);
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 40.0;
    output_threshold_pct_fall : 60.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 15.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : 27.0;
    nom_voltage : 1.70;

    cell ("case_cell") {
        this is not Liberty ( { ;
