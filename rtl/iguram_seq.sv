// ----------------------------------------------------------------------------
// iguram_seq.sv: IGURAM power-down and wake-up sequencer
// ----------------------------------------------------------------------------

module iguram_seq #(
  parameter int LINE_STAGES = 12,
  parameter int GRST_STAGE  = 8,
  parameter int ISO_STAGE   = 10
) (
  input  logic CLK,
  input  logic PD,
  input  logic CEN,
  input  logic RST_N,
  input  logic BUSY,
  output logic SLEEP,
  output logic VDIS,
  output logic CLAMP,
  output logic ISO_N,
  output logic GRST,
  output logic RDY,
  output logic GCLK
);

  logic down;
  logic awake;
  logic clk_pin;
  logic clk_state;
  logic release_n;
  logic take;
  logic take_delayed;
  logic taken;
  logic [LINE_STAGES:0] line;

  // CLK pin gate
  // CLK reaches only a gate input here, so a clock that runs in power-down
  // toggles no node of the always-on supply.
  sky130_fd_sc_hd__and2_0 u_pin_gate (.A(CLK), .B(awake), .X(clk_pin));

  // Power-down request, sampled at CLK rising
  assign take      = PD & CEN & ~BUSY;
  assign release_n = PD | ~RST_N;

  // The delay cell keeps the request past the pin gate's clock delay, so the
  // register meets hold against CEN and BUSY changing at the edge itself.
  sky130_fd_sc_hd__clkdlybuf4s25_1 u_take_delay (.A(take), .X(take_delayed));

  // Register clock
  // PD low holds both registers in their clear, so their clock is gated by PD
  // too and runs only while power-down is requested. PD rising while CLK is
  // high gives an early rising edge, at which taken samples the 0 it holds,
  // because take_delayed rises only after the and3b and the delay cell. PD
  // falling while CLK is high clears both registers through release_n at the
  // same moment.
  sky130_fd_sc_hd__and3_1 u_state_gate (.A(CLK), .B(awake), .C(PD), .X(clk_state));

  always_ff @(posedge clk_state or negedge release_n) begin
    if (!release_n) taken <= 1'b0;
    else            taken <= take_delayed;
  end

  // Power-down state
  // The request is committed at the next CLK falling edge, so the pin gate
  // closes while CLK is low and the last GCLK pulse keeps its full width. RST_N
  // sets the state at once, and PD low clears it with no clock.
  sky130_fd_sc_hd__dfbbn_1 u_state (
    .CLK_N(clk_state), .D(taken), .SET_B(RST_N), .RESET_B(release_n), .Q(down), .Q_N(awake)
  );

  // Wake delay line
  // Each stage is cleared by the power-down state itself, so a short power-down
  // restarts the whole line and never leaves a stage at the awake level.
  assign line[0] = awake;

  for (genvar k = 1; k <= LINE_STAGES; k++) begin : g_line
    logic delayed;
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(line[k-1]), .X(delayed));
    sky130_fd_sc_hd__and2_0          u_clear (.A(delayed), .B(awake), .X(line[k]));
  end

  // Release order: GRST, then ISO_N and CLAMP, then RDY
  assign ISO_N = line[ISO_STAGE];
  assign CLAMP = ~line[ISO_STAGE];
  assign RDY   = line[LINE_STAGES];

  // GRST drives the reset of every gated register (about 200 fF).
  sky130_fd_sc_hd__inv_4 u_grst_driver (.A(line[GRST_STAGE]), .Y(GRST));

  // Header and VVDD discharge
  // On entry SLEEP waits for ISO_N to fall, and VDIS for SLEEP. On release
  // both fall at once.
  assign SLEEP = ~(awake | line[ISO_STAGE]);
  sky130_fd_sc_hd__buf_1 u_discharge_buffer (.A(SLEEP), .X(VDIS));

  // Clock gate
  // The latch takes RDY only while CLK is low, so GCLK has no runt pulse. The
  // gate drives GCLK with no buffer, because the timer's clock inverter and
  // the write clock's gates load it with about 12 fF.
  sky130_fd_sc_hd__dlclkp_1 u_clock_gate (.CLK(clk_pin), .GATE(RDY), .GCLK(GCLK));

endmodule
