module small_table (A, B, Y, W);
  input A;
  input B;
  output reg Y;
  output reg W;

  always @*
    case ({A, B})
      2'b00: {Y, W} = 2'b10;
      2'b01: {Y, W} = 2'b01;
      2'b10: {Y, W} = 2'bz1;
      2'b11: {Y, W} = 2'b10;
    endcase
endmodule
