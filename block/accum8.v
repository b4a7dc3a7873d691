module accum8 (A, CI, CLK, RESET_B, Q, CO);
  input [7:0] A;
  input CI;
  input CLK;
  input RESET_B;
  output [7:0] Q;
  output CO;

  wire [8:0] carry;
  wire [7:0] sum;
  assign carry[0] = CI;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      wire carry_in_n, carry_out_n, partial;

      MAJ3_X1 carry_gate (.A(A[i]), .B(Q[i]), .C(carry[i]), .X(carry[i + 1]));
      INV_X1 carry_in_inv (.A(carry[i]), .Y(carry_in_n));
      MAJ3_X1 partial_gate (.A(A[i]), .B(Q[i]), .C(carry_in_n), .X(partial));
      INV_X1 carry_out_inv (.A(carry[i + 1]), .Y(carry_out_n));
      MAJ3_X1 sum_gate (.A(carry_out_n), .B(carry[i]), .C(partial), .X(sum[i]));
      DFFR_X1 state (.D(sum[i]), .CLK(CLK), .RESET_B(RESET_B), .Q(Q[i]));
    end
  endgenerate

  // the carry-out is registered beside the sum, so it belongs to the addition
  // held in Q and no output follows A or CI within a cycle
  DFFR_X1 carry_state (.D(carry[8]), .CLK(CLK), .RESET_B(RESET_B), .Q(CO));
endmodule
