/* A shipped library for tests/leakbench.test whose inv_1 lacks the state !A. */
library ("leakbench_shipped_missing") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0104575000;
            when : "A";
        }
    }
}
