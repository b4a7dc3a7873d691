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

`celldefine
module MAJ3_X1 (A, B, C, X);
  input A;
  input B;
  input C;
  output X;
  assign X = (((A & B) | (B & C)) | (C & A));
  specify
    (A => X) = (0.470276, 0.492767);
    (B => X) = (0.429627, 0.462931);
    (C => X) = (0.430311, 0.456148);
  endspecify
endmodule
`endcelldefine
