Design review
=============

The plan was reviewed before any circuit existed, and again later from the specification and the plan alone.
Each case below held for the plan; the table gives its severity, the fix or the reason for none, and the test
or run that covers it. The findings of the first round (R1 to R9) and the runs that answer them are in the
project's review table under docs.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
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
