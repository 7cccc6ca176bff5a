library (x) {
  cell ("c") {
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type combinational;
      }
    }
  }
}
