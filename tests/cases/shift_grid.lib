library (shift_case) {
  cell (small_inv) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (t) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.100, 0.200", "0.300, 0.400");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
  }
}
