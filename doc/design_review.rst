Design review
=============

The plan was reviewed before any circuit existed, and again after the first circuit, by reading its netlists,
schematics, benches and measurement scripts and rerunning some benches with more nodes saved. Each case below
held; the table gives its severity, the fix or the reason for none, and the test or run that covers it. Runs
named "CI run of commit dc4b671" are the clean-clone sign-off run of the first circuit.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1. Hold is a DC condition that the 50 us retention row cannot see: at fs_cold P2 lifts the low node with
       about 4.4 pA against N2's 0.01 pA, about 2 mV/us, so a cell that loses its data within a millisecond
       passes the retention row; a write's bitline at VDD pulls the unselected cells' low nodes up
     - high: silent data loss in a long sleep
     - P latch W 1.26 L 0.35 against long-L access devices (W 0.42 L 1.5), so the low node settles at an
       equilibrium well below P1's turn-off; bitlines rest at VSS and rise only inside the WL pulse
     - rows hold, hold_mismatch and array_leakage (DC sweep with write duty 0.1): margin at least 954 mV over
       the five corners (sf_cold), 922 mV over 20 samples at ss_cold, array share 1.1 nA at ff_hot; rows
       holdread and holdread_mismatch read every cell after one second at rest, 0 wrong bits (CI run of commit
       dc4b671)
   * - R2. VVDD sags in a 16-bit write: 16 bitlines of about 25 fF swing 1.62 V in under 1 ns, so a header sized
       for the ramp alone droops 0.3 to 0.8 V and the write fails at sf_cold or fs_cold
     - high: wrong writes at the slow-pfet corners
     - header at L 0.35 um (GIDL only) sized with VVDD decoupling for 5% droop; iguram_crit keeps all 16
       columns' periphery as transistors so that VVDD carries the real current
     - march prints the lowest VVDD after wake-up: 95.2% of the supply (ff_hot) to 96.0% (ss_cold), no wrong bit
       at any corner (CI run of commit dc4b671)
   * - R3. Power-down taken at an edge that also starts an access: PD high with a write at one edge, the clamps
       rise inside the WL pulse and the word is half written
     - high: a corrupted word
     - PD is taken only at an edge with CEN high; RDY falls half a clock after that edge
     - wake writes word 1 on an edge with PD high, powers down at the next edge and reads word 1 after wake-up,
       at every corner
   * - R4. The gated domain wakes in an undefined state: a WLEN or WDEN that powers up set writes a random word
       when the clamps release, and a BUSY that powers up high blocks the next power-down
     - high: a corrupted word after every wake-up
     - GRST from the always-on side holds every gated register and latch in reset from entry until VVDD has
       settled, and is released before ISO and the clamps
     - wake couples the CEN and WEN registers and two sense-amplifier output latches towards their bad states
       while VVDD ramps, then reads every written word, at every corner
   * - R5. RDY enters the clock gate asynchronously, so an AND gate passes a runt pulse that half-captures the
       address or WEN
     - high: a wrong read or a write to the wrong word
     - latch clock gate sky130_fd_sc_hd__dlclkp_1 that takes RDY while CLK is low; power-down committed at the
       falling CLK edge so the last GCLK pulse keeps its width
     - the sequencer's block bench (make blocks): last GCLK pulse 24.9 ns at tt, ss_cold and ff_hot; wake puts
       an ignored 2 ns clock pulse 3, 6, 9 and 12 ns after four releases with a write of another word's
       complement on the pins, and reads that word last
   * - R6. The sequencer is clocked in power-down: a 20 MHz CLK toggles always-on flops at about 0.4 uA a flop,
       so three flops use the whole 1.5 uA at ff_hot
     - high: the power-down row fails
     - CLK blocked at the pin by a static gate closed by the power-down state; wake-up needs no clock
     - sleep with CLK at 20 MHz throughout on the full array: 3.9 nA at ff_hot and 0.4 nA at tt (CI run of
       commit dc4b671)
   * - R7. The wake-up time has no defined first clock edge: edges are ignored until RDY, so a 20 MHz clock adds
       up to 50 ns
     - medium: t_wake undefined for a user's clock phase
     - the datasheet constant t_pd_clk = 20 ns from PD release to the first accepted edge; t_wake is PD release
       to valid Q of a read clocked at t_pd_clk
     - wake clocks the first read exactly t_pd_clk after PD falls and fails if RDY is not high by then: t_wake
       at most 25.8 ns (ss_cold) (CI run of commit dc4b671)
   * - R8. WLEN arrives before the address is decoded: at ss_cold the address register and predecode settle
       about 0.85 ns after CLK, so the old row's WL pulses for 0.25 ns
     - high: the old row takes the new data in a write
     - WLEN launched after a replica of the address path, about 1.0 ns after CLK
     - decoder toggles A between 0000 and 1111 at every corner: highest unselected wordline 0.045% of the supply
       (ff_hot), at most 10% allowed (CI run of commit dc4b671)
   * - R9. CI time is dominated by runs that the plan did not cost: retention on the whole macro could take 60
       to 200 core-minutes
     - medium: CI over its time limit on a 2-core machine
     - retention on the critical column with the macro's periphery, mismatch on the column alone, march and
       access on iguram_crit; each bench's time recorded
     - CI time document: 147.7 core-minutes in the CI run of commit dc4b671, 19 minutes of sign-off on 8 cores
   * - A power-down of a few nanoseconds: the wake delay line still shows the awake level, so GRST and the
       clamps release while VVDD ramps again
     - high: unreset gated registers with the wordlines unclamped can overwrite a word
     - every stage of the delay line is cleared directly by the power-down state (an AND with the awake state
       after each delay cell), so a short power-down restarts the whole line
     - the sequencer's block bench (make blocks) at tt, ss_cold and ff_hot: after a 3 ns power-down RDY rises 6.70, 10.84 and
       4.95 ns after release, as after a long one; the short_powerdown row (bench shortpd) releases PD 0, 2,
       ... 20 ns after entry on the critical column and reads every word back, at every corner
   * - No bench reads a cell whose low node has reached its long-sleep level: the retention run sleeps 50 us,
       the access and mismatch runs read cells just written
     - medium: the low node's hold level (up to 0.57 V at fs_cold) cuts the read drive and shares charge onto
       the bitline
     - none needed so far: the read split from the hold level stays above 350 mV
     - the holdread and holdread_mismatch rows: every cell of the column is written, rests one second with its
       wordline and bitlines at VSS so that its low node settles at its own hold level (563 mV at fs_cold,
       213 mV at ss_cold for one cell), and is read; every corner, and 20 samples at ss_cold and sf_cold
   * - RDY rising inside the clock gate's setup window can pass a runt clock, and a user who holds CEN low for
       a queued access gets a partial address
     - medium
     - the datasheet requires CEN high at every CLK edge from PD release until t_pd_clk; the CEN register is
       reset to its inactive level by GRST, and an access starts only from it
     - the timer's CEN register is a set-type register cleared to 1 by GRST; the wake bench puts an ignored
       clock pulse with CEN high across RDY's rise and checks that its write did not happen; the datasheet
       that states the rule is not written yet (pending)
