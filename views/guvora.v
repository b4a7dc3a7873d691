// written by guvora lib; specify delays are the typ_3p3V_25C Liberty values
// at slew index 4 and load index 3 of each table
`timescale 1ns/1ps

`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.150206, 0.137966);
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
    (A => X) = (0.39418, 0.411761);
    (B => X) = (0.35327, 0.383982);
    (C => X) = (0.350489, 0.371123);
  endspecify
endmodule
`endcelldefine
