`timescale 1ns/1ps

module adder8_tb;
  reg [7:0] a, b;
  reg ci;
  wire [7:0] s;
  wire co;
  integer vector;

  adder8 dut (.A(a), .B(b), .CI(ci), .S(s), .CO(co));

  // 25 ns a vector lets 24 cells of under 1 ns settle, well over the
  // 10 cells from CI to S[7]
  initial
    for (vector = 0; vector < 1 << 17; vector = vector + 1) begin
      {ci, b, a} = vector;
      #25 $display("%b %b %b %b %b", a, b, ci, s, co);
    end
endmodule
