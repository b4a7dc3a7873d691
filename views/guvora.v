// written by guvora lib; specify delays are the typ_3p3V_25C Liberty values
// at slew index 4 and load index 3 of each table
`timescale 1ns/1ps

`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.150263, 0.13826);
  endspecify
endmodule
`endcelldefine

`celldefine
module DFFR_X1 (D, CLK, RESET_B, Q);
  input D;
  input CLK;
  input RESET_B;
  output Q;
  reg IQ;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) IQ <= 1'b0;
    else IQ <= D;
  buf (Q, IQ);
  specify
    (posedge CLK => (Q +: D)) = (0.636218, 0.545953);
    (negedge RESET_B => (Q +: 1'b0)) = 0.494243;
    // limits at related slew index 2 and constrained slew index 2 of each constraint table
    $setuphold(posedge CLK, posedge D, 0.240827, 0.0119495);
    $setuphold(posedge CLK, negedge D, 0.311679, -0.125);
    $recrem(posedge RESET_B, posedge CLK, -0.18305, 0.328125);
    $width(posedge CLK, 0.310938);
    $width(negedge CLK, 0.548752);
    $width(negedge RESET_B, 0.288906);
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
    (A => X) = (0.374094, 0.370241);
    (B => X) = (0.338743, 0.350822);
    (C => X) = (0.337149, 0.337539);
  endspecify
endmodule
`endcelldefine
