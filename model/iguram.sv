// ----------------------------------------------------------------------------
// iguram.sv: real-number model of the IGURAM macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module iguram #(
  // read path stages, ns
  parameter real T_CLK_WLEN = 1.20,   // CLK pin to WLEN: pin gate, clock gate, timer's registers
  parameter real T_WLEN_SAE = 1.00,   // WLEN to SAE: the timer's own delay chain
  parameter real T_WL       = 0.40,   // WLEN to the far cell's wordline
  parameter real T_SPLIT    = 0.40,   // far wordline to a bitline split of V_SA_NEED
  parameter real T_DECIDE   = 0.30,   // SAE to the sense amplifier's output latch
  parameter real T_OUT      = 0.15,   // latch output to Q through its isolation gate

  // power-down current paths, uA
  parameter real I_CELL     = 4.0e-6, // one bit cell, bitlines and wordline at VSS
  parameter real I_HEADER   = 1.0e-4, // header switch off, VVDD discharged
  parameter real I_SEQ      = 1.0e-4, // sequencer and clock gate, CLK running
  parameter real I_ISO      = 1.0e-5, // isolation gates, ISO_N low

  // wake path, ns from PD falling
  parameter real T_VVDD     = 4.0,    // VVDD to 95% of VDD
  parameter real T_GRST     = 8.0,    // GRST released
  parameter real T_RDY      = 14.0,   // RDY raised

  // timing contract, ns
  parameter real T_PD_CLK   = 20.0,   // PD release to the first accepted CLK edge
  parameter real T_SETUP    = 0.50,   // A, D, CEN, WEN setup to CLK, datasheet
  parameter real T_HOLD     = 1.00    // A, D, CEN, WEN hold after CLK, datasheet
) (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        PD,
  input  logic        RST_N,
  output logic        RDY
);

  // ==========================================================================
  // Equations
  // ==========================================================================

  // t_access = T_CLK_WLEN + max(T_WLEN_SAE, T_WL + T_SPLIT) + T_DECIDE + T_OUT
  // SAE is self-timed from WLEN, and a bitline slower than the timer delays
  // nothing in the circuit, so the model flags that read as broken instead.
  localparam real T_SENSE  = (T_WLEN_SAE > T_WL + T_SPLIT) ? T_WLEN_SAE : T_WL + T_SPLIT;
  localparam real T_ACCESS = T_CLK_WLEN + T_SENSE + T_DECIDE + T_OUT;
  localparam bit  SPLIT_OK = (T_WL + T_SPLIT) < T_WLEN_SAE;

  // i_sleep = 256 I_CELL + I_HEADER + I_SEQ + I_ISO
  // The gated domain sits at 0 V, so its own leakage is not a path.
  localparam real I_SLEEP = 256.0 * I_CELL + I_HEADER + I_SEQ + I_ISO;

  // t_wake = T_PD_CLK + t_access, valid while T_RDY < T_PD_CLK
  localparam real T_WAKE = T_PD_CLK + T_ACCESS;
  localparam bit  WAKE_OK = (T_RDY < T_PD_CLK) && (T_VVDD < T_GRST);

  // busy from the accepted edge to the end of the access
  localparam real T_BUSY = T_ACCESS;

  // ==========================================================================
  // Sequencer (its RTL) and the gated domain
  // ==========================================================================
  logic sleep, vdis, clamp, iso_n, grst, gclk, rdy_seq;
  logic busy;

  iguram_seq u_seq (
    .CLK(CLK), .PD(PD), .CEN(CEN), .RST_N(RST_N), .BUSY(busy),
    .SLEEP(sleep), .VDIS(vdis), .CLAMP(clamp), .ISO_N(iso_n), .GRST(grst),
    .RDY(rdy_seq), .GCLK(gclk)
  );

  // The kit's cell models give the wake delay line no delay, so RDY rises at
  // the pins T_RDY after the line itself, and the model accepts no edge before.
  // A fall of the line cancels a rise still waiting out T_RDY.
  always @(posedge rdy_seq) begin : raise
    #(T_RDY);
    RDY = 1'b1;
  end

  always @(negedge rdy_seq) begin
    disable raise;
    RDY = 1'b0;
  end

  // A wake path that releases GRST before VVDD settles, or raises RDY after
  // t_pd_clk, leaves the first access after the wake unknown.
  logic first_after_wake;
  always @(posedge RDY) first_after_wake = 1'b1;

  // ==========================================================================
  // Timing contract at the pins
  // ==========================================================================
  realtime last_input_change;
  realtime last_edge;
  logic    [21:0] inputs;

  assign inputs = {CEN, WEN, A, D};
  initial last_input_change = -1.0e9;
  initial last_edge = -1.0e9;

  always @(inputs) last_input_change = $realtime;

  // An input moving within T_HOLD after an accepted edge spoils that access.
  logic hold_broken;
  always @(inputs) if ($realtime - last_edge < T_HOLD && busy) hold_broken = 1'b1;

  // ==========================================================================
  // Array and accesses
  // ==========================================================================
  logic [15:0] mem [0:15];
  logic [15:0] q_latch;
  logic        read_x;
  logic [3:0]  address;
  logic [15:0] data;
  logic        write;

  initial begin
    for (int w = 0; w < 16; w++) mem[w] = 'x;
    q_latch = '0;
    busy    = 1'b0;
    RDY     = 1'b0;
    first_after_wake = 1'b0;
    hold_broken = 1'b0;
  end

  always @(posedge gclk) begin
    last_edge   = $realtime;
    hold_broken = 1'b0;
    address     = A;
    data        = D;
    write       = ~WEN;
    read_x      = ($realtime - last_input_change < T_SETUP) || (first_after_wake && !WAKE_OK)
                  || (^{A, WEN} === 1'bx);
    first_after_wake = 1'b0;

    if (!RDY) begin
      // an edge that the clock gate passed before RDY at the pins
    end else if (CEN === 1'b0) begin
      busy = 1'b1;
      #(T_BUSY);
      read_x = read_x || hold_broken;
      if (write) begin
        mem[address] = read_x ? 'x : data;
      end else begin
        q_latch = (read_x || !SPLIT_OK) ? 'x : mem[address];
      end
      busy = 1'b0;
    end else if (CEN !== 1'b1) begin
      for (int w = 0; w < 16; w++) mem[w] = 'x;
      q_latch = 'x;
    end
  end

  // the gated registers lose their state while reset
  always @(posedge grst) q_latch = '0;

  assign Q = iso_n ? q_latch : '0;

  // ==========================================================================
  // Figures for the model bench
  // ==========================================================================
  function automatic real t_access_ns();
    return T_ACCESS;
  endfunction

  function automatic real i_sleep_ua();
    return I_SLEEP;
  endfunction

  function automatic real t_wake_ns();
    return WAKE_OK ? T_WAKE : 1.0e9;
  endfunction

endmodule
