module one (a, y);
  input a;
  output y;
  lookup_inv u1 (.A(a), .Y(y));
endmodule
