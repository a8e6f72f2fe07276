# Design failures

Each entry is a design or bench failure met while building IGURAM, with its cause, its fix and the run that
showed it. Runs named `signoff sim CONFIG BENCH` were made on a development configuration holding the cells
named; runs of the sign-off configuration are named by their bench and corner.

## 1. Bit cell and its assist

The cell's assist was chosen by the architecture's order of preference. Option 1 (sizing with a weak zero)
closes both bounds, so options 2 (read assist) and 3 (hold assist) were not built.

| Option | Sizing | Read: lowest high node | Hold margin, worst | Result |
|---|---|---|---|---|
| 1, first try | P W 0.42 L 0.35; N W 0.42, L 0.5 to 3 | 9 to 24% at sf_cold, 35 to 60% at ff_hot | not run | fails read |
| 1, chosen | P W 1.26 L 0.35; N W 0.42 L 1.5 | 65.6% at sf_cold, 86.2% at ff_hot | 919 mV (ss_cold, 20 samples) | closes both |

**1.1 A P latch of W 0.42 is too weak in a read.** With 25 fF bitlines and a 1.5 ns WL pulse the high node
fell to 9 to 24% of the supply at sf_cold and 35 to 60% at ff_hot for access lengths from 0.5 to 3 um. Cause:
the fast access device against the slow pfet. Fix: P W 1.26 um with the access device at L 1.5 um, whose drive
falls with L while its low-drain off-current does not. Run: a one-cell read bench at sf_cold and ff_hot
(`signoff sim` of a development deck).

**1.2 The simulator's gmin decided the cold hold balance.** ngspice puts 1 pS across every junction; at 0 C
that is about 1 pA, far above the access device's own 1 to 3 fA, so with the default gmin the low node sat near
half the supply and the hold margin fell to 377 mV (ss_cold, mismatch). The 0.1 pA access off-current at a
0.1 V drain that the plan's device probe shows is this 1 pS times 0.1 V. Fix: the sign-off configuration sets
gmin to 1e-15 for every bench. Run: `hold` at ss_cold with the default gmin and with 1e-15.

**1.3 The forcing resistor of the hold bench rounded the currents.** A 1 mohm resistor between the forcing
source and the node rounded the cell's currents to steps of about 0.2 pA, so tt showed a 200 mV margin instead
of 1317 mV. Fix: 10 kohm. Run: `hold` at tt.

**1.4 A `uic` start left the low node at 0.37 V.** That charge then shared onto the bitline in a read bench.
Fix: read benches start from a written state, never from `uic`. Run: a one-cell read bench at ff_hot.

**1.5 A wordline clamp of W 2 um held the wordline only to 9.9% of the supply** against a fully on WL driver
pull-up (pfet W 2 L 0.15) during the VVDD ramp at ff_hot. Fix: W 4 um (5.6% at ff_hot). Run: a clamp bench at
ff_hot.
