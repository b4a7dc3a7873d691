`timescale 1ns/1ps

module accum8_tb;
  parameter STEPS = 1;

  reg [9:0] stimulus [0:STEPS - 1];
  reg [1023:0] file;
  reg [7:0] a;
  reg ci, clk, reset_b;
  reg [7:0] q_before;
  reg co_before;
  wire [7:0] q;
  wire co;
  integer step;

  accum8 dut (.A(a), .CI(ci), .CLK(clk), .RESET_B(reset_b), .Q(q), .CO(co));

  // 50 ns a cycle, with the inputs and RESET_B changing on the falling edge,
  // so every path has 25 ns to settle, enough for 24 cells below 1 ns and well
  // over the 11 from CLK through Q[0] and the carry chain to D of bit 7
  initial begin
    if (!$value$plusargs("stimulus=%s", file)) $fatal(1, "no +stimulus=FILE");
    $readmemb(file, stimulus);
    clk = 0;
    for (step = 0; step < STEPS; step = step + 1) begin
      {reset_b, ci, a} = stimulus[step];
      #24 {co_before, q_before} = {co, q};
      #1 clk = 1;
      #24 $display("%b %b %b %b %b %b %b", reset_b, a, ci, q_before, co_before, q, co);
      #1 clk = 0;
    end
  end
endmodule
