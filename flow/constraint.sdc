# ----------------------------------------------------------------------------
# constraint.sdc: sequencer clocks, ports and derates
# ----------------------------------------------------------------------------
current_design iguram_seq

# ============================================================================
# clocks
# ============================================================================
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# GCLK is forwarded to the timer through the pin gate and the clock gate.
create_generated_clock -name gclk -source [get_ports CLK] -divide_by 1 [get_ports GCLK]

# ============================================================================
# derates
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# synchronous ports
# ============================================================================
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# GRST, GCLK and RDY carry the sequencer block bench's loads; 50 fF is an
# estimate for the 16 gates on each of CLAMP and ISO_N. GCLK drives the
# timer's clock inverter and the write clock's gates, 10.6 fF of gates and
# 1.0 fF of wire in the energy bench at tt, so 20 fF leaves margin.
set_load 0.200 [get_ports GRST]
set_load 0.020 [get_ports GCLK]
set_load 0.050 [get_ports {CLAMP ISO_N}]
set_load 0.010 [get_ports {SLEEP VDIS RDY}]

# The macro sits beside the user's registers on the same CLK, so the user's
# logic keeps 60% of the cycle ahead of CEN and 40% after RDY. BUSY from the
# timer and the outputs into the macro's own blocks take the same budgets.
set inputs  [get_ports {CEN BUSY}]
set outputs [get_ports {SLEEP VDIS CLAMP ISO_N GRST RDY}]
set_input_delay  -clock clk -max [expr {0.6 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs

# ============================================================================
# asynchronous inputs
# ============================================================================
# PD and RST_N change at any time. Each reaches both registers within a
# tenth of the cycle, so a release starts the wake line at once.
set asynchronous [get_ports {PD RST_N}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $asynchronous
set_false_path -hold -from $asynchronous

# ============================================================================
# exceptions
# ============================================================================
# No CLK edge passes a delay cell. awake never rises on a CLK edge, because
# the state gate holds clk_state low while awake is low, and when it falls
# every clear input takes the line low ahead of its delay cell.
set_false_path -from [get_clocks clk] -through [get_pins g_line*.u_delay/X]

# awake gates the registers' clock at the state gate and closes the loop
# awake, clk_state, u_state. The loop is cut at that enable arc, where
# OpenSTA would cut it by itself.
set_disable_timing -from B -to X [get_cells u_state_gate]
