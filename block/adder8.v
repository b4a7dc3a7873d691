// stage 1 of the routed block: an 8-bit ripple-carry adder of MAJ3_X1 and INV_X1
// carry = MAJ(A, B, CI) and sum = MAJ(!CO, CI, MAJ(A, B, !CI)) in every bit

module adder8 (A, B, CI, S, CO);
  input [7:0] A;
  input [7:0] B;
  input CI;
  output [7:0] S;
  output CO;

  wire [8:0] carry;
  assign carry[0] = CI;
  assign CO = carry[8];

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      wire carry_in_n, carry_out_n, partial;

      MAJ3_X1 carry_gate (.A(A[i]), .B(B[i]), .C(carry[i]), .X(carry[i + 1]));
      INV_X1 carry_in_inv (.A(carry[i]), .Y(carry_in_n));
      MAJ3_X1 partial_gate (.A(A[i]), .B(B[i]), .C(carry_in_n), .X(partial));
      INV_X1 carry_out_inv (.A(carry[i + 1]), .Y(carry_out_n));
      MAJ3_X1 sum_gate (.A(carry_out_n), .B(carry[i]), .C(partial), .X(S[i]));
    end
  endgenerate
endmodule
