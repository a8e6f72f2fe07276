// ----------------------------------------------------------------------------
// access_tb.sv: the access sequence on the macro model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module access_tb;

  `include "params.svh"

  logic        CLK = 1'b0, CEN = 1'b1, WEN = 1'b1, PD = 1'b1, RST_N = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  logic        RDY;

  iguram #(
    .T_CLK_WLEN(T_CLK_WLEN), .T_WLEN_SAE(T_WLEN_SAE), .T_WL(T_WL), .T_SPLIT(T_SPLIT),
    .T_DECIDE(T_DECIDE), .T_OUT(T_OUT),
    .I_CELL(I_CELL), .I_HEADER(I_HEADER), .I_SEQ(I_SEQ), .I_ISO(I_ISO),
    .T_VVDD(T_VVDD), .T_GRST(T_GRST), .T_RDY(T_RDY)
  ) dut (
    .CLK(CLK), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q),
    .PD(PD), .RST_N(RST_N), .RDY(RDY)
  );

  // pin trace, read by the model bench
  always @(CLK or Q) $display("pins %0.4f %b%b", $realtime, CLK, Q);

  initial begin
    `include "stimulus.svh"
    $display("t_access_ns = %0.4f", dut.t_access_ns());
    $display("i_sleep_ua = %0.6g", dut.i_sleep_ua());
    $display("t_wake_ns = %0.4f", dut.t_wake_ns());
    $finish;
  end

endmodule
