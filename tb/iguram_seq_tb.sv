// ----------------------------------------------------------------------------
// iguram_seq_tb.sv: self-checking testbench of the sequencer in the macro model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module iguram_seq_tb;

  localparam real PERIOD   = 50.0;    // 20 MHz
  localparam real T_PD_CLK = 20.0;
  localparam int  STAGES   = 12;

  logic        CLK = 1'b0, CEN = 1'b1, WEN = 1'b1, PD = 1'b1, RST_N = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  logic        RDY;

  iguram dut (
    .CLK(CLK), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q),
    .PD(PD), .RST_N(RST_N), .RDY(RDY)
  );

  int failures = 0;
  int unknown_outputs = 0;
  logic [15:0] written [0:15];

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  always #(PERIOD / 2) CLK = ~CLK;

  // ==========================================================================
  // Monitors
  // ==========================================================================
  realtime clk_rise, clk_fall;
  always @(posedge CLK) clk_rise = $realtime;
  always @(negedge CLK) clk_fall = $realtime;

  // GCLK pulses only as whole CLK high phases, so no runt reaches the timer
  always @(posedge dut.u_seq.GCLK)
    if ($realtime != clk_rise) fail("GCLK rose away from a CLK rising edge");
  always @(negedge dut.u_seq.GCLK)
    if ($realtime != clk_fall) fail("GCLK fell away from a CLK falling edge");

  // CLK blocked at the pin while down
  always @(posedge dut.u_seq.clk_pin)
    if (dut.u_seq.down === 1'b1) fail("CLK passed the pin gate in power-down");
  always @(posedge dut.u_seq.GCLK)
    if (dut.u_seq.down === 1'b1) fail("GCLK pulsed in power-down");

  // gated registers in reset whenever the header is off
  always @(dut.u_seq.SLEEP or dut.u_seq.GRST)
    #0 if (dut.u_seq.SLEEP === 1'b1 && dut.u_seq.GRST !== 1'b1) fail("GRST released with the header off");

  // isolation closed before the header turns off
  always @(posedge dut.u_seq.SLEEP)
    #0 if (dut.u_seq.ISO_N !== 1'b0) fail("header off with the isolation open");

  // every delay-line stage cleared by the power-down state
  always @(posedge dut.u_seq.down) begin
    #0;
    for (int k = 1; k <= STAGES; k++)
      if (dut.u_seq.line[k] !== 1'b0) fail($sformatf("delay-line stage %0d not cleared at entry", k));
  end

  // ==========================================================================
  // Accesses
  // ==========================================================================
  // Inputs change at the falling edge, half a period before the rising edge.
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    CEN = 1'b0;
    WEN = ~write;
    A   = address;
    D   = data;
    @(negedge CLK);
    CEN = 1'b1;
    WEN = 1'b1;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    access(1'b1, address, data);
    written[address] = data;
  endtask

  task automatic read_word(input logic [3:0] address);
    access(1'b0, address, '0);
    if (Q !== written[address])
      fail($sformatf("word %0d read %h, written %h", address, Q, written[address]));
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge CLK);
  endtask

  // PD taken at a CLK edge with CEN high, RDY low at the next falling edge
  task automatic power_down();
    @(negedge CLK);
    PD = 1'b1;
    @(posedge CLK);
    #1;
    if (dut.u_seq.down !== 1'b0) fail("power-down state set at the taking edge, before CLK fell");
    @(negedge CLK);
    #0.1;
    if (dut.u_seq.RDY !== 1'b0) fail("RDY still high half a clock after the taking edge");
    if (dut.u_seq.SLEEP !== 1'b1 || dut.u_seq.CLAMP !== 1'b1 || dut.u_seq.ISO_N !== 1'b0 ||
        dut.u_seq.GRST !== 1'b1 || dut.u_seq.VDIS !== 1'b1)
      fail("power-down outputs not all asserted after entry");
    if (Q !== '0) fail("Q not held at 0 in power-down");
  endtask

  // PD released at an offset into the CLK period, CEN high until t_pd_clk
  task automatic wake(input real offset);
    @(posedge CLK);
    #(offset);
    PD = 1'b0;
    #0.1;
    if (dut.u_seq.SLEEP !== 1'b0 || dut.u_seq.VDIS !== 1'b0) fail("header not turned on at release");
    #(T_PD_CLK);
    if (RDY !== 1'b1) fail("RDY low at t_pd_clk after release");
    if (dut.u_seq.GRST !== 1'b0 || dut.u_seq.ISO_N !== 1'b1 || dut.u_seq.CLAMP !== 1'b0)
      fail("GRST, ISO_N or CLAMP not released at t_pd_clk");
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  logic [15:0] pattern;
  int word;

  initial begin
    // reset: every output known and in power-down
    #5;
    unknown_outputs = count_unknown();
    if (dut.u_seq.SLEEP !== 1'b1 || dut.u_seq.GRST !== 1'b1 || dut.u_seq.ISO_N !== 1'b0 || RDY !== 1'b0)
      fail("reset did not put the sequencer into power-down");

    // first wake and a full write and read-back
    RST_N = 1'b1;
    wake(3.0);
    for (word = 0; word < 16; word++) write_word(word[3:0], 16'h1234 * (word + 1) ^ 16'ha5c3);
    for (word = 0; word < 16; word++) read_word(word[3:0]);

    // back-to-back reads with PD held high, not taken while CEN is low
    @(negedge CLK);
    PD  = 1'b1;
    CEN = 1'b0;
    WEN = 1'b1;
    for (word = 0; word < 4; word++) begin
      A = word[3:0];
      @(negedge CLK);
      if (dut.u_seq.down !== 1'b0) fail("power-down taken at an edge with CEN low");
      if (Q !== written[word]) fail($sformatf("word %0d read %h with PD high, written %h", word, Q, written[word]));
    end
    PD  = 1'b0;
    CEN = 1'b1;

    // PD taken, CLK running and blocked, wake at four phases of CLK
    for (int phase = 0; phase < 4; phase++) begin
      power_down();
      idle(3);
      wake(phase * PERIOD / 4.0 + 1.0);
      pattern = 16'h0f0f ^ (16'h1111 << phase);
      write_word(4'(phase), pattern);
      read_word(4'(phase));
      read_word(4'd15);
    end

    // short power-downs, released 0 to 20 ns after entry
    for (int delay = 0; delay <= 20; delay += 5) begin
      @(negedge CLK);
      PD = 1'b1;
      @(posedge dut.u_seq.down);
      #(delay);
      PD = 1'b0;
      #(T_PD_CLK);
      if (RDY !== 1'b1) fail($sformatf("RDY low %0.1f ns after a power-down released after %0d ns", T_PD_CLK, delay));
      read_word(4'd7);
      read_word(4'd15);
    end

    // reset while awake goes straight to power-down
    RST_N = 1'b0;
    #1;
    if (dut.u_seq.down !== 1'b1 || dut.u_seq.ISO_N !== 1'b0) fail("reset while awake did not power down");
    unknown_outputs += count_unknown();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  function automatic int count_unknown();
    logic [6:0] outputs;
    outputs = {dut.u_seq.SLEEP, dut.u_seq.VDIS, dut.u_seq.CLAMP, dut.u_seq.ISO_N,
               dut.u_seq.GRST, dut.u_seq.RDY, dut.u_seq.GCLK};
    count_unknown = 0;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count_unknown++;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (Q[bit_index] !== 1'b0 && Q[bit_index] !== 1'b1) count_unknown++;
    if (RDY !== 1'b0 && RDY !== 1'b1) count_unknown++;
  endfunction

endmodule
