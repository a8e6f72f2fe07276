Design review
=============

The design was examined on paper before any circuit existed, and again after the first circuit, by reading its
netlists, schematics, benches and measurement scripts and rerunning some benches with more nodes saved. Each case
below held. The table gives its severity, the fix or the reason for none, and the test or run that covers it.
Runs named "CI run of commit dc4b671" are the clean-clone sign-off run of the first circuit. Rows H1 to H6
come from a review of the drawn column on commit 5252cb1, and rows J1 to J5 from a read of the lean column's plan.
Where their fix or run is not done yet, the row says so.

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
       devices match; since the lean column the references of wdrv, latch, sa, timer, dffs, dff and iso_and2 are
       their netlists of commit 2a81f2d (failure notes, 8.4)
   * - F7. A pin held high in power-down drives a register's transmission gate in the unpowered gated domain: CEN
       and WEN each sourced 117 uA at ff_hot and lifted VVDD to 0.92 V, unseen by the sleep row, which counts the
       VDD pin
     - high: the power-down current of a real chip is set by its input pins
     - every pin of the gated domain meets an input buffer on VVDD first (`inbuf`), so it drives gates only
     - the `pin_leak` row: the sum of every pin's current in the sleep bench, with half of the address and data
       pins and CEN and WEN high, at most 15 nA at ff_hot
   * - H1. Active power is spent in the periphery's circuits, not only in its wiring: p_active 127.25 uW at tt
       against at most 100, the columns 71.9 uW of it, each column's periphery a sense core, an output holder
       with reset and inverters on oa and ob, a write driver and a 28-device data register with reset; all of the
       drawn inner wiring is about 23 uW, so a compact redraw alone cannot meet the row
     - high: the p_active row fails
     - an energy budget of a write and a read by block and by net (`make energy`, failure notes, section 13),
       then lighter circuits: the data register became a 10-device latch, each bitline's pull-down a stack of a
       WDEN device over a data device in place of the NOR gates and the WDEN inverter, the input pair W 1.0 L 0.5,
       the enable inverter's pFET W 0.84, the write NANDs' WDEN pFETs W 0.42 and the output holder a
       cross-coupled pair, 48 devices in the write driver, latch and sense amplifier; the timer's registers on one
       shared clock pair, A0 to A3 and WEN in dff without reset, CEN in dffs (failure notes, section 14); the
       column redrawn 81.005 um tall
     - the timer's redesign alone, on the column before the lean one: p_active 125.23 uW and p_timer 25.66 uW at
       tt (failure notes, 14.6); on the full macro with 16 extracted lean columns p_active is 99.80 uW at tt
       (`signoff sim signoff/iguram.toml power --corner tt` on commit 2a81f2d, failure notes, 16.8), met but
       above the review's aim of 85 uW; `make energy` on the same commit gives 9.97 pJ a write-read pair
   * - H2. The macro is larger than the store it replaces: `make area` gives IGURAM 12,478 um2 against 11,434 um2
       for 256 clock-gated kit flops with their read multiplexer, with a drawn column of 508.9 um2
     - medium: the macro loses its area advantage over a flop store
     - the lighter periphery of H1 drawn shorter: nine strips, 81.005 um tall at the 5.2 um pitch
     - `signoff run signoff/column.toml`: 454.08 um2 by sign-off's bounding box (508.87 before), above the 400 um2
       aimed at (failure notes, 16.9); `make area` on commit 2a81f2d: IGURAM 11,416 um2 against 11,434 um2 for
       the flop store, smaller by less than the estimate's own error
   * - H3. CI has no headroom: 29 min 47 s in the review's clean-clone run against a 30-minute limit, the
       mismatch row alone about 39 core-minutes, `access` at ss_cold run three times
     - medium: any added bench or drawn block breaks the CI time limit
     - no bench was made cheaper and no corner, temperature or sample dropped; the lean column's 114 devices
       (149 before) and the timer's fewer clock devices made every bench that places them faster
     - `.ci/run` on a clean clone of commit 868c08f with an empty HOME: 18 min 9 s on 8 cores and 122.3
       core-minutes of simulation (CI time document)
   * - H4. Two published figures were not from the signed-off design: the setup and hold search drove D without
       its input buffer, and the power-down curve over temperature was swept before the power-down bench took
       Gear's method
     - medium: the datasheet gives figures that the signed-off circuit may not have
     - the setup and hold search drives every input through its input buffer; the power-down curve swept again
       with the bench as signed off
     - the sleep sweep of `make curves` on commit 191273b, the circuits of the CI run: every reading positive, at
       most 4.74 nA (ff_hot, 70 C); `make setup-hold` with every input through its buffer on commit 2a81f2d: worst setup
       -0.125 ns (ff_hot), worst hold 0.625 ns (D at ss_cold), inside the datasheet's 0.5 and 1.0 ns
   * - H5. The simulated sequencer was not the routed one: the benches placed the netlist that Yosys synthesised,
       while the flow resized and buffered its own and compared only the delay line
     - high: the wake-up and power-down timing that the benches judge was not that of the routed cells
     - the flow routes the synthesised netlist with every cell and signal net kept, ports unbuffered and the
       timing repairs skipped, and fails unless every cell and connection of its final netlist equals
       spice/iguram_seq.spice (failure notes, 9.6 to 9.9)
     - `signoff sim signoff/iguram.toml flow --corner tt`: 0 violations, setup slack 0.486 and 3.328 ns, hold
       slack 0.387 and 0.081 ns at the slow and fast corners (failure notes, 9.9); the request's setup at ss_cold
       after the added hold delay has not been simulated (failure notes, 9.10)
   * - H6. A leaner periphery moves what the old one had settled: a latch moves D's setup and hold window, an
       output holder without reset leaves Q undefined after wake-up, a smaller input pair has a larger offset
       against the same split, and smaller timer drivers move the WL-to-SAE tracking
     - medium: a row that passed on the old periphery can fail unseen on the new one
     - each is rerun after the change: D's setup and hold (J3), Q in power-down and after wake-up (J4), the split
       against the offset (J1), the WL-to-SAE delay on the rig after the timer's redesign
     - the rig after the timer's redesign: least WL-to-SAE 0.9663 ns at ss_cold and 0.4480 ns at ff_hot, least
       split 335.2 and 348.5 mV, no wrong bit (`signoff sim signoff/iguram.toml mismatch --corner ss_cold,ff_hot
       --samples 0`, failure notes, 14.4); the wake bench's highest Q in power-down and after release (datasheet,
       section 11, on commit f3e4cf2); the mismatch rows in the CI run of commit 868c08f, 0 bits, least split
       298.7 mV (ss_cold) and 297.2 mV (ff_hot); `make mismatch300` on commit fe78be4: 600 samples, 0 wrong bits,
       least split 291.1 mV (ss_cold) and 286.4 mV (ff_hot) (datasheet, section 8)
   * - J1. A smaller input pair and an earlier SAE spend the same split: the least split was 225.5 mV (holdread,
       fs_cold), `saoff` ran at two corners at a 50 mV common mode and gave a sigma only, and the model's T_SPLIT
       of 80 mV follows the old sigma
     - high: a wrong read under mismatch at the corner with the least split
     - one budget at all five corners (`make sense-budget`): `saoff` at each corner's read common mode from
       holdread, among the column's neighbours with the extracted wiring, the holder at 0 and at 1, SAE held 5 ns,
       printing its mean (failure notes, 15.1, 15.2 and 15.4); SAE's timing was kept (failure notes, 14.3 and
       14.4)
     - `make sense-budget` on commit 2a81f2d with the W 1.0 input pair (its mismatch run stopped): least margin
       106.5 mV (fs_cold); the sigma is 13.7 to 23.5 mV, above the block row's 16.7 mV at tt, ff_hot and fs_cold,
       which is kept and misses (datasheet, section 10); the model's V_SA_NEED is 150 mV, the largest need
       rounded up
   * - J2. Access time has 0.215 ns for every change in the read path: the lean column aims at t_access at most
       5.2 ns at ss_cold against 4.985 ns, so a 4.3% slowdown uses all of it
     - medium: t_access over the lean column's aim
     - each change to the timer accepted only after `access` at ss_cold (failure notes, section 14); the stage
       delays at ss_cold were not added to the energy table
     - `signoff sim signoff/iguram.toml access --corner ss_cold` after the timer's redesign: 4.9468 ns at 0 C and
       4.6782 ns at 70 C (failure notes, 14.6); on the final periphery of commit 2a81f2d 5.057 ns at 0 C and 4.774
       ns at 70 C, 0.943 ns under the limit
   * - J3. D's hold and the write clock: the datasheet promises a hold of at least 1.0 ns with 0.875 ns measured
       at ss_cold, a latch open while WCLK is high would pass D until WDEN ends, and the rig clocked the column's
       register from CLK
     - high: a late change of D writes new data
     - the data latch is transparent while the write clock is low and held by a clocked inverter while it is
       high, so D is taken at WCLK's rise; the rig clocks its column through a `wclk` instance, and the setup and
       hold search drives every input through its buffer
     - `make setup-hold` at ss_cold and ff_hot on commit 2a81f2d, judged by the word read back: D's hold 0.625 ns
       at ss_cold and 0.250 ns at ff_hot, its setup -0.125 ns at both (datasheet, section 3)
   * - J4. The output holder has three jobs: hold Q statically until the next read, reset Q at wake-up, and load
       oa and ob equally; unequal loads add an offset that a sigma alone does not show
     - high: a wrong Q after a long idle or after wake-up
     - a static cross-coupled holder, set by ob and reset by oa or GRST through nFETs, each pull-up two series
       pFETs, one of them cut off by the sense output that pulls the same node low; oa and ob each drive 1.28 um
       of nFET and 1.84 um of pFET gate
     - the block bench `holder` at ff_hot (`signoff sim benches/blocks/blocks.toml holder --corner ff_hot` on
       commit e8b25a8): Q kept over 10 us idle at each value and reset by GRST (datasheet, section 11); `saoff`
       prints its mean and carries the extracted wiring of oa and ob
   * - J5. A narrower column couples neighbours that no bench sees: every bench places copies of one column
       extracted alone, and each fF to a rising neighbour costs about 20 mV of split
     - medium: split lost to a neighbour's rising bitline
     - VSS shields in metal2 along both edges of the array, completed by the neighbour and tied to VSS at the tap
       rows, and the array's VSS lines moved from 1.0 to 1.25 um from the edges, away from the bitlines
     - `make tile`: 1.84 fF from a bitline to the neighbour's opposite bitline with the shields, 3.575 fF without
       (failure notes, 15.3), the rest being the periphery's metal3; still above the review's 1 fF, and `access`
       and `holdread` have not been run on the tile at fs_cold and ss_cold
   * - K1. The power bench held one word and plain kit cells: 104.62 uW with both fixed
     - high: p_active fails
     - sequencer registers clocked under PD, no GCLK buffer, smaller row gates and stacks
     - power bench: 97.08 uW (failure notes, 17)
