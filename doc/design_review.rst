.. ===========================================================================
.. design_review.rst         review findings and the tests that cover them
.. ===========================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases by hand and reported only faults that they could show. The plan was then
fixed, and no limit was eased. A second reading of the plan added the cases S1
and S2.

The findings are listed in the following table. The last column names the test
or run that covers each finding as built, or says plainly that it is not built
yet. Every finding whose test is not built has a row in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop was sized on its crossover, while the rows limit the
       closed-loop bandwidth. With 40 uA, 6.1 kohm, 27 pF and 1.8 pF the
       closed-loop -3 dB point is 5.9 MHz at typical, above the 5 MHz limit.
     - high
     - The loop is re-centred on 23 uA, 6.4 kohm, 40 pF and 2.7 pF (3.9 MHz
       closed-loop bandwidth), and the model reports the -3 dB point of the
       closed loop.
     - Rows bandwidth_min, bandwidth_max and phase_margin over every channel
       and corner. Not built yet (the loop model).
   * - R2
     - The pump trim held Kv rather than Kv/f, so the bandwidth moved 1.5:1
       between N = 20 and N = 30.
     - high
     - The calibration target is scaled by the band's centre count, both
       edges of cnt8 are counted, and Icp follows (24+trim)/32.
     - The pump's trim law is measured by the pump testbench. The logic
       cases at N = 20 and N = 30 are not built yet.
   * - R3
     - A typical span of 2.8:1 leaves the range short at the slow and fast
       corners, and a 6% fine range overlaps a 5.8% band step by only 3%.
     - high
     - The typical span is at least 3.55 to 10.9 GHz, and the fine range is
       at least 1.2 times the top band step at every corner and with doubled
       wire loads.
     - Rows range_low, range_high and band_overlap, and their doubled-load
       rows, from the ring testbench at every corner.
   * - R4
     - A PMOS header driven by vctrl slows the ring as vctrl rises, so a loop
       whose pump raises vctrl runs to a rail.
     - high
     - The frequency rises with vctrl through an NMOS fine footer, and the
       pump raises vctrl while up is asserted.
     - The ring testbench prints the sign of Kv (kv_sign), the PFD testbench
       prints the pump's sign, and the transistor loop locks at typical. The
       logic case with a reversed gain and the circuit fault with swapped
       pump inputs are not built yet.
   * - R5
     - A stored table was trusted when empty or stale, so a channel change
       before the fill, or after a warm-up of 60 C, never locks.
     - high
     - Each entry has a valid bit, and an invalid entry or a failed relock
       runs the search and rewrites the entry.
     - Not built yet (the logic and its testbench).
   * - R6
     - The preset could not move C1 within 32 ns, and the ladder's taps
       loaded the Kv count.
     - medium
     - Preset switches tie vctrl and C1's plate to a buffered vset, settling
       within 16 reference cycles at the slow corner. The ladder has nine
       taps.
     - The preset testbench prints the settling time and the switch
       resistance. The model's use of them is not built yet.
   * - R7
     - The band search ends on one side of the target, so a target just past
       a band's centre gets a neighbour 5.6% away and vctrl rails.
     - high
     - A sixth step counts the neighbouring band and keeps the nearer centre.
     - Not built yet (the logic and its testbench, the cold-lock row).
   * - R8
     - The ring's share of integer jitter was underestimated, so the total
       reaches 4.1 to 4.9 ps at the slow corner.
     - medium
     - The ring is held to -82 dBc/Hz at 1 MHz at the slow corner, 125 C and
       7.5 GHz.
     - Row rj_integer at every corner. Not built yet (the noise estimate).
   * - R9
     - The locked transistor runs were too short, and their CPU time had no
       budget.
     - medium
     - About 280 reference cycles from a small phase step, with the first
       corner timed early and the two-run substitute above 30 minutes.
     - The loop testbench prints its CPU seconds and reference cycles.
   * - S1
     - After a cold lock at 5.0 GHz only that band's entry is valid. A change
       to 5.4 GHz loads the nearest valid entry, whose predicted lock voltage
       (0.53 V) lies outside the window, so the loop runs with an
       uncalibrated gain and the right entry is never filled.
     - high
     - A stored entry is used only when its predicted lock voltage lies
       within taps 0 to 8. Otherwise the search runs and its result is
       stored.
     - Not built yet (the logic and its testbench).
   * - S2
     - The relock budget leaves out the phase error at preset release. With
       up to 4 ns of phase error, the pump drives vctrl about 147 mV away,
       which adds about 0.34 us at the slow corner.
     - high
     - The PFD and the divider get resets, held during preset and released
       on a reference edge. The model's relock runs start from the worst
       remaining phase error.
     - Not built yet (the resets, the logic and the model).
