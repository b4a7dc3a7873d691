// written by guvora lib; specify delays are the typ_3p3V_25C Liberty values
// at the slew and load of index 3 of each table
`timescale 1ns/1ps

`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.23964, 0.222521);
  endspecify
endmodule
`endcelldefine
