library (grid_mismatch) {
  cell (two_grids) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
