library (sky130_fd_sc_hd_functions) {
  cell ("sky130_fd_sc_hd__mux2i_1") {
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(!A0&!S) | (!A1
