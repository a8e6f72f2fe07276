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
     - sequencer development bench at tt, ss_cold and ff_hot: after a 3 ns power-down RDY rises 6.70, 10.84 and
       4.95 ns after release, as after a long one; the retention run with PD released 0 to 20 ns after entry
       is not built yet (pending)
   * - No bench reads a cell whose low node has reached its long-sleep level: the retention run sleeps 50 us,
       the access and mismatch runs read cells just written
     - medium: the low node's hold level (up to 0.57 V at fs_cold) cuts the read drive and shares charge onto
       the bitline
     - none yet
     - a read from cells preset to their DC hold level at each corner and mismatch sample is not built yet
       (pending)
   * - RDY rising inside the clock gate's setup window can pass a runt clock, and a user who holds CEN low for
       a queued access gets a partial address
     - medium
     - the datasheet requires CEN high at every CLK edge from PD release until t_pd_clk; the CEN register is
       reset to its inactive level by GRST, and an access starts only from it
     - the timer's CEN register is a set-type register cleared to 1 by GRST; the wake run with RDY stepped
       across CLK's phases is not built yet (pending)
