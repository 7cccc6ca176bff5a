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
          index_2 ("0.001, 0.01");
          values ("0.106, 0.211", "0.3147, 0.430");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0121, 0.0222", "0.0323, 0.0424");
        }
      }
    }
  }
}
