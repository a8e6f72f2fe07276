Design review
=============

The design was examined on paper before any circuit existed, and again after the first circuit, by reading its
netlists, schematics, benches and measurement scripts and rerunning some benches with more nodes saved. Each case
below held. The table gives its severity, the fix or the reason for none, and the test or run that covers it.
Runs named "CI run of commit dc4b671" are the clean-clone sign-off run of the first circuit.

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
     - rows hold, hold_mismatch and array_leakage (DC sweep with write duty 0.1): margin at least 954 mV over the
       five corners (sf_cold), 922 mV over 20 samples at ss_cold, array share 1.1 nA at ff_hot; rows holdread and
       holdread_mismatch read every cell after one second at rest, 0 wrong bits (CI run of commit dc4b671)
   * - R2. VVDD sags in a 16-bit write: 16 bitlines of about 25 fF swing 1.62 V in under 1 ns, so a header sized
       for the ramp alone droops 0.3 to 0.8 V and the write fails at sf_cold or fs_cold
     - high: wrong writes at the slow-pfet corners
     - header at L 0.35 um (GIDL only) sized with VVDD decoupling for 5% droop; iguram_crit keeps all 16 columns'
       periphery as transistors so that VVDD carries the real current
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
     - the sequencer's block bench (make blocks): last GCLK pulse 24.9 ns at tt, ss_cold and ff_hot; wake puts an
       ignored 2 ns clock pulse 3, 6, 9 and 12 ns after four releases with a write of another word's complement
       on the pins, and reads that word last
   * - R6. The sequencer is clocked in power-down: a 20 MHz CLK toggles always-on flops at about 0.4 uA a flop,
       so three flops use the whole 1.5 uA at ff_hot
     - high: the power-down row fails
     - CLK blocked at the pin by a static gate closed by the power-down state; wake-up needs no clock
     - sleep with CLK at 20 MHz throughout on the full array: 3.9 nA at ff_hot and 0.4 nA at tt (CI run of commit
       dc4b671)
   * - R7. The wake-up time has no defined first clock edge: edges are ignored until RDY, so a 20 MHz clock adds
       up to 50 ns
     - medium: t_wake undefined for a user's clock phase
     - the datasheet constant t_pd_clk = 20 ns from PD release to the first accepted edge; t_wake is PD release
       to valid Q of a read clocked at t_pd_clk
     - wake clocks the first read exactly t_pd_clk after PD falls and fails if RDY is not high by then: t_wake at
       most 25.8 ns (ss_cold) (CI run of commit dc4b671)
   * - R8. WLEN arrives before the address is decoded: at ss_cold the address register and predecode settle about
       0.85 ns after CLK, so the old row's WL pulses for 0.25 ns
     - high: the old row takes the new data in a write
     - WLEN launched after a replica of the address path, about 1.0 ns after CLK
     - decoder toggles A between 0000 and 1111 at every corner: highest unselected wordline 0.045% of the supply
       (ff_hot), at most 10% allowed (CI run of commit dc4b671)
   * - R9. CI time is dominated by runs that were not costed beforehand. Retention on the whole macro could take
       60 to 200 core-minutes
     - medium: CI over its time limit on a 2-core machine
     - retention on the critical column with the macro's periphery, mismatch on the column alone, march and
       access on iguram_crit; each bench's time recorded
     - CI time document: 147.7 core-minutes in the CI run of commit dc4b671, 19 minutes of sign-off on 8 cores
   * - R10. A power-down of a few nanoseconds: the wake delay line still shows the awake level, so GRST and the
       clamps release while VVDD ramps again
     - high: unreset gated registers with the wordlines unclamped can overwrite a word
     - every stage of the delay line is cleared directly by the power-down state (an AND with the awake state
       after each delay cell), so a short power-down restarts the whole line
     - the sequencer's block bench (make blocks) at tt, ss_cold and ff_hot: after a 3 ns power-down RDY rises
       6.70, 10.84 and 4.95 ns after release, as after a long one; the short_powerdown row (bench shortpd)
       releases PD 0, 2, ... 20 ns after entry on the critical column and reads every word back, at every corner
   * - R11. No bench reads a cell whose low node has reached its long-sleep level: the retention run sleeps 50
       us, the access and mismatch runs read cells just written
     - medium: the low node's hold level (up to 0.57 V at fs_cold) cuts the read drive and shares charge onto the
       bitline
     - none needed so far: the read split from the hold level stays above 350 mV
     - the holdread and holdread_mismatch rows: every cell of the column holds each value in turn (written until
       commit 0cbfc81, preset since, failure notes 12.4 and 12.6), rests one second with its wordline and
       bitlines at VSS so that its low node settles at its own hold level (563 mV at fs_cold, 213 mV at ss_cold
       for one cell), and is read; every corner, and 20 samples at ss_cold and sf_cold
   * - R12. RDY rising inside the clock gate's setup window can pass a runt clock, and a user who holds CEN low
       for a queued access gets a partial address
     - medium
     - the datasheet requires CEN high at every CLK edge from PD release until t_pd_clk; the CEN register is
       reset to its inactive level by GRST, and an access starts only from it
     - the timer's CEN register is a set-type register cleared to 1 by GRST; the wake bench puts an ignored clock
       pulse with CEN high across RDY's rise and checks that its write did not happen; the datasheet that states
       the rule is not written yet (pending)
   * - F1. Mismatch and hold-level reads ran on one corner's pulse table: the column's WL, SAE, PDIS and WDEN
       came from pulse times measured at ss_cold at every corner and sample, so the timer, wordline driver and
       predischarge gate drew no mismatch and did not track the corner
     - high: the split judged at ff_hot was larger than the macro gives, and a fast replica with a slow cell was
       never simulated
     - a rig (iguram_rig) drives the extracted column from the timer, decoder, clamps and the isolation's output
       and predischarge gates as transistors at the run's corner, each an instance with its own mismatch; only
       the pins and the sequencer's outputs are sources, through 100 ohm
     - mismatch, holdread and holdread_mismatch on the rig print the least split at SAE and the WL-to-SAE delay;
       in the clean-clone CI run of commit 1072d8c: 0 wrong bits in 20 samples at ss_cold (least split 299.0 mV,
       WL-to-SAE 0.882 to 1.007 ns) and in 20 at ff_hot (296.6 mV, 0.414 to 0.454 ns); holdread_mismatch 0 bits
       in 20 samples at ss_cold (236.9 mV) and at sf_cold (311.1 mV)
   * - F2. Active power had 3.6% margin (96.4 of 100 uW at tt) before the wiring was drawn, and power ran on
       iguram_crit, where only one column would carry the extracted wiring
     - high: p_active fails once every column carries its drawn wiring
     - the data registers take a write-only clock (wclk); the timer's SAE chain runs on reads only and its write
       chain on writes only; power runs on the full macro, all 16 columns extracted, with supply meters by block
       under Sparse 1.3 (the meters had stalled KLU, which made the full macro miss its time-out)
     - open, listed in signoff/pending: 125.14 uW at tt on the full macro in the CI run of commit 1072d8c, and
       127.79 uW with the input buffers in the CI run of commit e9c93da, and 127.25 uW averaged over one
       write-read pair of each word in the run of commit e323e95, over the 100 uW limit; the drawn
       column's inner wiring adds about 23 uW; three attempts and the breakdown are in the failure notes,
       sections 7 and 10
   * - F3. CI time was over its aim (147.7 to 164.4 core-minutes) before the extracted column arrived
     - medium: CI near its time limit on a 2-core machine
     - pin vectors as PWL sources at trtol 1 (the tolerance that XSPICE sources had set) with device bypass;
       retention steps of up to 1 us asleep; no supply meters in the critical netlist (they stalled KLU), the
       power bench under Sparse 1.3; ngspice's default trtol in the benches that judge bits only; the
       power-down bench under Gear's method with time points every 20 ps over its window's clock edges only;
       preset cells in holdread, retention and shortpd, and holdread and retention run twice in one run, the
       second time on the complements (failure notes, section 12)
     - `.ci/run` on a clean clone of commit 1072d8c took 24 min 23 s on 8 cores (183.7 core-minutes). With the
       model bench, the flow and the input buffers, the run of commit e9c93da took 39 min 39 s (250.9
       core-minutes), over the 30-minute aim. After the changes of the failure notes, section 12, the run of
       commit e323e95 took 20 min 18 s (136.9 core-minutes), on a day when the machine ran the same mismatch
       sample in 59 s against 71 to 83 s in the runs before (CI time document)
   * - F4. The wordline's falling edge kicks a cell's low node below VSS (-0.35 V at ss_cold, -0.41 V at ff_hot)
     - low: no read fails, but the drain junction nears forward bias
     - none needed: the access device conducts in reverse from its bitline at VSS (8.3 nA at ss_cold, 107 nA at
       ff_hot at -0.35 V) long before the junction (1.7 pA and 0.70 nA); the failure notes give the figures
     - access prints the lowest and highest storage node at every corner: -0.32 to -0.38 V and up to 2.05 V
       (access at ss_cold and the crossing runs); the junction block bench at ss_cold and ff_hot
   * - F5. Build outputs were committed under build/, the documents were split between doc/ and docs/, and dffr
       was defined in both the wdrv and timer netlists
     - low
     - build outputs removed from the repository; one doc/ folder with one review table; dffr netlisted once as
       its own leaf, and `make netlists` fails on a subcircuit defined twice
     - `make test` rebuilds the netlists and requires no difference; the sign-off command still places dffr once
       for each parent that uses it, so ngspice warns once, with two equal copies
   * - F6. The schematics were netlists laid out as grids, with no wire
     - medium: the LVS reference and the review could not be read
     - every leaf redrawn with wires, supplies up, ground down, signal left to right, each size reason beside its
       device; the decoder built from predecoder, NAND and wordline-driver symbols, the isolation from its gate
       symbols
     - `make schematic-match`: netgen with the kit's devices as transistors and an exact parameter check on the
       flattened cells against the netlists before the redraw (tests/cases/schematic_reference/): bitcell 4, pdis
       2, wdrv 52, sa 31, dffr 30, timer 288, dffs 30, header 7, wlclamp 1, iso 103, iso_and2 6 and dec 176
       devices match
   * - F7. A pin held high in power-down drives a register's transmission gate in the unpowered gated domain: CEN
       and WEN each sourced 117 uA at ff_hot and lifted VVDD to 0.92 V, unseen by the sleep row, which counts the
       VDD pin
     - high: the power-down current of a real chip is set by its input pins
     - every pin of the gated domain meets an input buffer on VVDD first (`inbuf`), so it drives gates only
     - the `pin_leak` row: the sum of every pin's current in the sleep bench, with half of the address and data
       pins and CEN and WEN high, at most 15 nA at ff_hot
