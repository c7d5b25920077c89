/* A judged library for tests/leakbench.test: inv_1 alone, its leakage_power values those of the
 * committed liberty/plain/tt_025C_1v80/strand_hd.lib, the groups in the other order. */
library ("leakbench_inv_1") {
    leakage_power_unit : "1nW";
    nom_temperature : 25;
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.001476367;
        leakage_power () {
            when : "A";
            value : 0.002727792;
        }
        leakage_power () {
            when : "!A";
            value : 0.0002249426;
        }
    }
}
