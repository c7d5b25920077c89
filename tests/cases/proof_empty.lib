/* tests/proof.test: a library without a cell. */
library (proof_empty) {
    delay_model : table_lookup;
}
