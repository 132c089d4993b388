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
and S2, and a reading of the landed circuits added the cases C1 to C4.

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
     - Rows bandwidth_min, bandwidth_max and phase_margin from the loop
       model over 20.0 to 30.0 at every corner, 3.11 to 4.73 MHz and at
       least 57.8 degrees (runs fin3-model-tt, -ss and -ff), and the model
       test of the -3 dB point of a loop computed by hand.
   * - R2
     - The pump trim held Kv rather than Kv/f, so the bandwidth moved 1.5:1
       between N = 20 and N = 30.
     - high
     - The calibration target is scaled by the band's centre count, both
       edges of cnt8 are counted, and Icp follows (24+trim)/32.
     - The pump's trim law is measured by the pump testbench and by the
       model testbench. The logic testbench's case gain_per_channel checks
       equal Kv Icp/N within one trim step at N = 20 and N = 30 (run
       fin-logic).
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
       prints the pump's sign, the settling run locks at tt, ss and ff, and
       the all-transistor run corrects a 20 ps reference step with vctrl
       rising at each corner (runs i14-loop-tt, -ss and -ff). The logic
       testbench's cases
       calibration_reversed and calibration_weak end in a calibration
       failure and no lock (run fin-logic).
   * - R5
     - A stored table was trusted when empty or stale, so a channel change
       before the fill, or after a warm-up of 60 C, never locks.
     - high
     - Each entry has a valid bit, and an invalid entry or a failed relock
       runs the search and rewrites the entry.
     - The logic testbench's cases change_before_fill and drift_fallback.
       A change before the fill searches and stores its entry, and after a
       drift of the plant's ring by -20% the failed relock falls back to the
       search and rewrites the entry (run fin-logic).
   * - R6
     - The preset could not move C1 within 32 ns, and the ladder's taps
       loaded the Kv count.
     - medium
     - Preset switches tie vctrl and C1's plate to a buffered vset, settling
       within 16 reference cycles at the slow corner. The ladder has nine
       taps.
     - The preset testbench prints the settling time and the switch
       resistance. The model testbench measures both switch resistances at
       the corner, and the model's relock and cold-lock rows use them
       (runs fin3-model-tt, -ss and -ff).
   * - R7
     - The band search ends on one side of the target, so a target just past
       a band's centre gets a neighbour 5.6% away and vctrl rails.
     - high
     - A sixth step counts the neighbouring band and keeps the nearer centre.
     - The logic testbench's case neighbour_step at ss keeps the band whose
       centre is nearer a target 0.3% above a centre in the top band (run
       fin-logic), and row cold_lock, 5.14 us at most (runs
       fin3-model-tt, -ss and -ff).
   * - R8
     - The ring's share of integer jitter was underestimated, so the total
       reaches 4.1 to 4.9 ps at the slow corner.
     - medium
     - The ring is held to -82 dBc/Hz at 1 MHz at the slow corner, 125 C and
       7.5 GHz.
     - Row rj_integer at every corner, 1.38 ps at most, an estimate from
       the ring's impulse sensitivity and .noise (runs fin3-model-tt, -ss
       and -ff). The ring itself reads -96.6 dBc/Hz at 1 MHz at tt and
       -93.8 at ss (runs noise-tt and noise-ss), so it meets its budget
       with room. The phase noise of each source is plotted by each model
       run.
   * - R9
     - The locked transistor runs were too short, and their CPU time had no
       budget.
     - medium
     - About 280 reference cycles from a small phase step, with the first
       corner timed early and the two-run substitute above 30 minutes.
     - The loop testbench prints its CPU seconds, its reference cycles and
       the CPU seconds of a reference cycle of the whole loop on
       transistors (see C3).
   * - S1
     - After a cold lock at 5.0 GHz only that band's entry is valid. A change
       to 5.4 GHz loads the nearest valid entry, whose predicted lock voltage
       (0.53 V) lies outside the window, so the loop runs with an
       uncalibrated gain and the right entry is never filled.
     - high
     - A stored entry is used only when its predicted lock voltage lies
       within taps 0 to 8. Otherwise the search runs and its result is
       stored.
     - The logic uses an entry only when its predicted lock voltage lies
       within the window. The logic testbench's case change_before_fill
       changes from 21.0 to 29.0 with one valid entry and checks that the
       search runs (run fin-logic).
   * - S2
     - The relock budget leaves out the phase error at preset release. With
       up to 4 ns of phase error, the pump drives vctrl about 147 mV away,
       which adds about 0.34 us at the slow corner.
     - high
     - The PFD and the divider get resets, held during preset and released
       on a reference edge. The model's relock runs start from the worst
       remaining phase error.
     - The resets are built. Row pfd_reset (0 errors at tt, ss and ff, run
       lead-pfd) and row divider_release (at most 0.80 input periods, run
       div-div-all) hold them, and the lock run starts from them (run
       loop-tt). The model's relock and cold-lock runs start from the worst
       remaining phase error (the release lag and the divider delay, with a
       ring edge just before release), from half a tap of voltage error
       and from the logic's own preset tap (row relock, 1.22 us at most,
       runs fin3-model-tt, -ss and -ff).
   * - C1
     - A divider hold to an all-low state erases the swallow decisions of
       the first period, so the first edge after release comes 14 input
       periods early at N = 30, by an amount that depends on N.
     - high
     - The hold leaves each cell in the state just after an output edge,
       with its swallow decision loaded from its registered bit.
     - Row divider_release, for N = 19 to 32 and with ext, at every corner
       and with doubled wire loads (run div-div-all).
   * - C2
     - The modulator leaves reset after the aligned release, so the first
       periods run at the count mode and the detector drops an edge.
     - medium
     - The modulator takes its word and leaves reset at least four divider
       edges before the hold, and the moduli after release are checked.
     - The fractional loop run (row lock_fractional) and the logic
       testbench's case modulator_lead, a change from 30.0 to 20.5 at ss
       whose moduli after release are the channel's (run
       fin-logic).
   * - C3
     - The loop's CPU figures did not justify two runs in place of one, and
       370 settling cycles are too few at the slow corner.
     - medium
     - A short whole-loop run is timed at each corner, and the settling run
       lasts 500 reference cycles.
     - The loop testbench prints whole_cpu_per_ref_s, 29.8 to 32.1 s at the
       three corners, which projects a whole-loop run to 256 to 276 minutes
       (runs loop-tt, loop-ss and loop-ff).
   * - C4
     - A stand-in edge raised at the first time point after a crossing
       reads up to 15 ppm of frequency error over 40 cycles.
     - medium
     - The stand-in's edge is a smooth function of the integrated phase,
       and a narrow pulse at each edge holds the time step near a
       picosecond across it.
     - Rows standin_spread and standin_offset from the stand-in alone at a
       held vctrl, at every corner (runs loop-tt, loop-ss and loop-ff).

2 Repairs of the first loop
---------------------------

Rerunning the landed testbenches before the first loop was finished showed
seven faults in the benches and the divider, and finishing it showed two
more in the testbenches. Starting the all-transistor run in lock showed the
faults L14 to L18. They are listed in the following
table with their repair and the run that shows it. Runs named ``lead-*``,
``div-*``, ``ring-*`` and ``loop-*`` are schematic runs of ``signoff sim``
made while the repairs were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Fault
     - Repair
     - Run
   * - L1
     - The divider leaves ``mmd_ctrl`` and ``mmd_dff`` were missing from the
       configuration, so the divider and loop testbenches stopped with an
       unknown subcircuit.
     - Both leaves are listed in the library and in the loop testbench's
       cells.
     - Row divider, 0 errors at tt, ss and ff at both wire loads (runs
       div-div-all and lead-div-tt).
   * - L2
     - The divider started from an undefined state in the lock run, counted
       7 and 14 ring periods, and moved vctrl the wrong way.
     - The PFD and the divider have a reset held during the last preset
       cycles and released after a reference edge (cases S2 and C1).
     - Rows pfd_reset, divider_release and lock_count. The lock run counts
       30 in every period and moves vctrl by +8.3 mV, the sign that its
       first phase error predicts (run loop-tt).
   * - L3
     - The settling run kept a 7.5 GHz stand-in ring and the buffer, at
       9.24 s of CPU per reference cycle.
     - One phase-domain stand-in of ring and divider, fitted at the corner,
       and 500 settling cycles (cases C3 and C4).
     - 1.29 s per reference cycle, and lock_err_ppm of 0.059, 2.853 and
       0.016 at tt, ss and ff (runs loop-tt, loop-ss and loop-ff).
   * - L4
     - Each divider run took about 25 minutes.
     - The testbench keeps every modulus from 19 to 32 and the top input
       frequency, and the long sequence moved to ``make div-long``.
     - About 800 s of CPU per run at tt (run lead-div-tt).
   * - L5
     - The ring testbench stopped at ff with a time step too small, because
       its 2 ps step spanned a whole tap edge there.
     - The step is a 72nd of the fastest period, measured at the corner.
     - Rows range_low, range_high and band_overlap at ff, 3.919 GHz,
       14.385 GHz and 72.78% (run ring-ring-ff).
   * - L6
     - The ring was loaded by an inverter stand-in, and the divider's top
       input frequency was a scaled guess.
     - The ring drives the buffer, the first divider cell and the bias, and
       the divider testbench's top case comes from the ring at band 0 and
       tap 8 at the corner.
     - Runs ring-ring-tt, ring-ring-ss and ring-ring-ff, and ftop_ghz of
       11.62 at tt (run lead-div-tt).
   * - L7
     - Rows that passed at every corner were listed as open.
     - The pending list holds only rows that are not built or not met.
     - ``signoff run`` in CI.
   * - L8
     - CI took 34 minutes on 8 cores, with about 800 s of CPU for each divider
       run and 1330 s for each corner of the loop testbench.
     - The divider testbench builds only the input that a run uses and runs
       the ring at trtol 7. The loop testbench settles at a 50 ps step on a
       fixed modulus, uses KLU on the transistor ring and stops its lock run
       after five comparisons.
     - 444 to 500 s a divider run (run div-cut-all), 866 to 935 s a loop
       corner (runs loopfast-final-tt, -ss and -ff), and clean-clone CI runs
       of 24 to 27 minutes.
   * - L9
     - The fractional testbench's check of ring phase against the moduli
       read 1 to 4 ppm, because the stand-in's modulus registers switched a
       few picoseconds after each count edge and each period lost part of a
       ring cycle.
     - The stand-in counts whole ring cycles. Each count edge falls where the
       ring phase reaches the sum of the moduli, so no register delay enters
       a period.
     - Check at -0.014 ppm and lock_err_ppm of 1.649 (run exact-frac-c0-tt).
   * - L10
     - The first loop was sized for Kv/f of 0.45 per volt, while the ring's
       local gain at the lock points is about 0.6 per volt. On the model
       testbench's parameter sets the closed-loop bandwidth reached 5.93 MHz
       at tt and 6.20 MHz at ff (runs mb-model-tt5 and mb-model-ff2), and
       the trim sat at 3 of 15 at tt.
     - The loop was centred by the loop model (``model.centre``) on the
       model testbench's sets. The pump reference is 15 uA at tt (Rsense
       23.7 kohm), R1 is 8 kohm, C1 35 pF and C2 2.25 pF, and the trim
       target register is 2507, so the trim sits at 7 at tt, 11 to 12 at
       ss and 3 at ff. A first centring at 7.7 uA, 16 kohm, 20 pF and 1 pF
       had read the corners' spread against the old filter values, and at
       that current the pump's up-to-down mismatch reached 2.35% at ss
       (run fin-pump-ss). ``model.centre`` on the sets of that circuit
       (runs cases-model-tt, -ss and -ff) chose the present values. The
       same run puts relock at ss at 1.05 us with the nine-tap ladder and
       0.87 us with 17 taps, so the ladder keeps nine taps, which meet the
       relock row, and a finer ladder alone would not reach the 0.8 us
       stretch row.
     - Rows bandwidth_min, bandwidth_max and phase_margin (runs
       fin2-model-tt, -ss and -ff), pump_mismatch (runs fin2-pump-tt, -ss
       and -ff) and the loop rows (runs fin2-loop-tt, -ss and -ff).
   * - L11
     - The centred loop settles more slowly at ss, where its bandwidth is
       least. 750 settling cycles at every corner put each loop corner at
       about 1300 s of CPU and CI near 36 minutes.
     - Each corner settles for a count taken from the loop model at that
       corner, with about 150 cycles past the model's 10 ppm point (500 at
       tt, 600 at ss, 350 at ff), and the fractional run lasts 400 cycles.
     - ``doc/loop_cost.md``, section 6, and the lock rows (runs
       fin2-loop-tt, -ss, -ff and fin2-frac-tt).
   * - L12
     - The pump and PFD testbenches fed the pump an ideal 23 uA reference,
       so they could not see the centred current.
     - Both feed k VDD/R of the centred bias, 15 uA at tt, 12 uA at ss and
       20 uA at ff.
     - Rows pump_mismatch and pump_compliance, 1.87% and 0.87% at most
       (runs fin2-pump-tt, -ss and -ff), and the PFD rows (runs
       fin2-pfd-tt, -ss and -ff).
   * - L13
     - The clean-clone CI before this change took 1955 s on 8 cores, over
       the 30-minute aim. The sign-off run fills its eight places with the ring
       and divider runs first, so the loop and fractional runs start only as
       the first divider runs end, and the divider testbench holds about two
       fifths of the CPU time of all rows. Larger step ceilings in the
       divider testbench stopped at ff or moved ftop_ghz.
     - The lock run runs beside the settling run, the law and divider runs
       side by side, and the model testbench's stages side by side. The
       fractional settling run takes the loop's 50 ps ceiling. The divider
       testbench uses KLU. The divider testbench keeps its step ceilings.
     - Loop testbench CPU time, section 7 (runs t1-loop-ss, t3-loop-tt,
       -ss, -ff and t3-frac-tt), and the failure notes on the divider's step
       ceilings. A clean-clone CI of commit b1ae73a took 3189 s on a host
       2.0 to 2.3 times slower, which projects to 24 to 28 minutes on the CI
       machine.
   * - L14
     - The all-transistor lock run's pre-run gave the detector a divider
       edge, so vctrl fell 3.4 mV before the release and the run started
       234 to 254 ps from lock (case V1).
     - rst is held from the start to the release.
     - Scratch runs exp1, expss1 and expff1, and the first compared phase
       error within 0.22 ps (runs i14-loop-tt, -ss and -ff).
   * - L15
     - The law, scan and divider runs drove vctrl through 100 ohm alone, and
       the ring's kickback ran it 330 ppm faster than on the filter's C2 in
       the loop.
     - The loop testbench's ring runs carry the filter's C2, read from the
       leaf netlist. The model testbench's ring runs still drive vctrl
       through 100 ohm alone, because its tap sweep needs a fast source, so
       its ring reads about 330 ppm fast at a given vctrl at tt. This is
       listed in the pending list.
     - Scratch run exp3, and the loop's lock voltage within 0.2 mV of v0
       (runs i14-loop-tt, -ss and -ff).
   * - L16
     - The spur from the ring's edges, with a parabola removed, read the
       relaxing start of the run in lock, 11.6 dB above the spur from the
       vctrl ripple (run a1-loop-tt).
     - Both readings remove a trend of order 4. A spur floor run gives each
       reading's resolution on a free ring and checks both on a known
       ripple.
     - Row spur_cross_check, 1.66 dB at most, with floors of -123.8 dBc or
       lower (runs i14-loop-tt, -ss and -ff).
   * - L17
     - Against the law's v0 the model drifted from the transistor run after
       the step by 30% of its correction at tt, because the loop's own lock
       voltage lay 0.11 mV from v0 (run a2-loop-tt).
     - The loop's lock voltage is taken from its ten cycles in lock.
     - Row model_agreement (runs i14-loop-tt, -ss and -ff) and the unit
       tests of the method in ``tests/test_lock.py``.
   * - L18
     - At ss the model corrects the reference step 16% faster than the
       transistors over ten cycles, against 3% at tt and ff. Its local gain
       lies 1.1% above the law's and its pump current equals the pump's at
       the trim.
     - Not fixed. The row is met at 16.61%. The pump's charge for phase
       errors of 5 to 15 ps has not been measured on its own.
     - Row model_agreement at ss (run i14-loop-ss).

3 Review of the landed loop
---------------------------

A review of the landed loop and of the changed plan found the cases below.
Each is listed with the test or run that covers it as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The all-transistor run started 234 to 254 ps late and ran five
       cycles, so its check could not fail where the divider and pump rows
       pass.
     - high
     - The run starts in lock. A first run of the same deck finds the first
       divider edge, the reference edges after the release are moved onto
       it, ten cycles run in lock, and the reference then steps 20 ps.
     - Rows lock_count, lock_placement and lock_phase_bound, and the
       testbench's check of the correction's sign, at tt, ss and ff (runs
       i14-loop-tt, -ss and -ff): 20 of 20 counts, 0.22 ps, 6.72 ps, and
       7.6 to 8.4 ps of correction with vctrl rising.
   * - V2
     - ref_spur came from the settling run, whose vctrl sees no ring,
       divider or ring edges.
     - high
     - ref_spur is the spur from the vctrl ripple over the ten cycles in
       lock of the all-transistor run, cross-checked with the ring's edges,
       and the settling run's spur is printed as settling_spur_dbc.
     - Rows ref_spur (-93.70 dBc at ss), ref_spur_edges and
       spur_cross_check (runs i14-loop-tt, -ss and -ff).
   * - V3
     - model_agreement compared the model with a run built from the model's
       own ring law.
     - high
     - The model takes the parameter set that the model testbench's block
       runs make at the corner, run by the loop testbench itself, and is
       compared with the ten transistor cycles after the step.
     - Row model_agreement, 16.61% at ss and under 3% at tt and ff (runs
       i14-loop-tt, -ss and -ff).
   * - V4
     - The fractional channel had no transistor run.
     - medium
     - Ten cycles in lock with every block as transistors and the
       modulator in d_cosim, each period checked against its modulus.
     - Fractional testbench, transistor_count_errors 0 of 10 (run
       a2-frac-tt).
   * - V5
     - Documents claimed 10 of 10 counts and +8.30 mV from an older
       testbench, a transistor loop locked at every corner, and a locked
       loop's plot from ``make``. ``--whole`` was rejected before its
       branch.
     - low
     - The bring-up note, the loop cost note and the README name their
       runs, the older table is marked as an earlier testbench's, ``make``
       copies both the settling run's and the transistor run's plots, and
       ``--cycles`` is checked only without ``--whole``.
     - Closed-loop bring-up, sections 3 and 6, and Loop testbench CPU time,
       sections 2 and 3.
   * - C5
     - The release could not place the first divider edge within 30 ps,
       because the divider run's ring differs from the lock run's.
     - high
     - The first-edge run of the same deck finds the edge.
     - Row lock_placement, within 0.22 ps (runs i14-loop-tt, -ss and -ff).
   * - C6
     - Ten cycles after a 20 ps step, as a share of the step, pass a model
       with half the pump current.
     - high
     - The comparison with the transistor run is a share of the correction
       that its ten cycles make, and the comparison with the settling run a
       share of its step. The row is the worse.
     - ``tests/test_lock.py``, in which half the pump current reads over
       20% of the correction, and row model_agreement.
   * - C8
     - The transistor run waiting for the settling run passed 30 minutes.
     - medium
     - C1 and C2 start at the law's v0, so the transistor run goes beside
       the settling run.
     - Loop testbench CPU time, section 3, and the CI time recorded there.


4 Review of the blocks' bias and junctions
------------------------------------------

A review of the leaf cells and the block testbenches found that several
testbenches judged a block under conditions kinder than the IP's own. Its
cases are listed below with their fix and the run that covers each as
built. Runs named ``j*``, ``divbias-*``, ``pfdbias-*`` and ``dutyring-*``
are schematic runs of ``signoff sim`` made while the fixes were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - No device had junction areas, so a drain carried its gate overlap
       alone, and the ring's top at ss stood on a capacitance that a layout
       can't have.
     - high
     - Every device of every leaf cell takes its junction areas from the
       transistor symbols, and the modulator's output drivers take the same
       areas. The areas add about 0.014 fF a fin at zero bias and about 27 fF
       to each ring node, whose 1,920 drain fins give 26 fF of perimeter and
       0.7 fF of area. No footer was raised, because this is under 55 fF.
     - Ring rows at tt, ss and ff (runs j1-ring-tt, -ss and -ff). The top at
       ss fell from 8.99 to 8.49 GHz (13% over 7.5 GHz), the bottom at ff
       from 3.92 to 3.87 GHz, and the least overlap rose from 56% to 63%.
   * - C7
     - A perimeter counted around each fin would add about 96 fF to a ring
       node and take the top at ss to about 7.1 GHz.
     - high
     - The perimeter counts the field edges only, (nfin + 2) × 27 nm, since
       the model's gate-edge term covers the gate side. The area is
       nfin × 27 nm × 27 nm. The kit's cards give no junction parameters,
       so the model's defaults apply (0.5 fF/um² and 0.5 fF/um).
     - As B1.
   * - B2
     - The divider testbench held the CML tail at a fixed 25 uA, and the
       pump and detector testbenches fed the pump an ideal reference.
     - high
     - The divider, pump and detector testbenches take their currents from
       the bias block at every corner, with the bias's other load beside it
       (the first divider cell on ncml in the pump and detector
       testbenches).
     - Rows divider and divider_release at tt, ss and ff with both wire
       loads, 0 wrong periods up to the ring's top frequency (8.49, 10.24
       and 13.80 GHz) and 0.80 input periods (runs divbias-div-tt, -ss and
       -ff). The long mode of the divider testbench passes whole at every
       corner with both wire loads (Divider long run). At ss and -40 C with
       doubled wire loads the release reads 1.632 input periods, which is
       listed as open (run divbias-div-ss-cold2). Rows pump_mismatch (1.87%) and pump_compliance
       (0.87%) at tt, ss and ff (runs pfdbias-pump1-tt, -ss and -ff), within
       0.5% of the ideal reference's figures.
   * - B3
     - The duty row fed the buffer an ideal 50% pulse, while only the
       ring's NMOS side is starved.
     - medium
     - Row output_duty takes the duty from the ring's own output through
       the buffer into the tile clock load, at bands 31 and 0, at the bands
       nearest 5.0 and 7.5 GHz, and at both ends of the window. The ideal
       pulse stays as the buffer's own row, buffer_duty.
     - Row output_duty, 4.07% at ff (band 0, bottom of the window, above
       the range's top), 3.76% at most at 5.0 and 7.5 GHz, and row
       buffer_duty, 0.73% (runs dutyring-buf-tt, -ss and -ff). The ring's
       output itself runs 46.5% to 49.2%. The buffer was not changed.
   * - B4
     - pfd_dead_zone was judged at VDD/2 alone and counted the static
       offset as dead zone.
     - high
     - The detector testbench runs the pump at taps 0, 4 and 8 and states
       the dead zone (measured from the static offset) and the static
       offset apart. Row pfd_static_offset holds the static offset at
       10 ps, from the reference spur and the pump's noise.
     - Rows pfd_dead_zone (0.50 ps) and pfd_static_offset (7.83 ps at ss,
       tap 0) at tt, ss and ff (runs pfdbias-pfd4-tt, pfdbias-pfd4-ss and
       pfdbias-pfd4-ff). With junction areas the former testbench read a
       dead zone of 2 and 10 ps at tt and ss, which was the static offset.
   * - B5
     - The detector testbench held div high for 150 ps, the inverse of the
       divider's 3.73 ns high and 0.27 ns low.
     - medium
     - div is driven high for 3.713 ns and low for 267 ps.
     - Row pfd_reset at tt, ss and ff, and a run at ff, 0.665 V and 125 C
       with no pump switch turning on while div is high (runs
       pfdbias-pfd4-tt, -ss, -ff and pfdbias-pfd4-ffhot).

Building these fixes showed the faults below in the testbenches. Each has
a failure note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Fault
     - Repair
     - Run
   * - J1
     - With junction areas the model testbench's band sweep at ss found two
       periods after a band change 0.055% apart, and the first band drifted
       0.12% over its first ten periods.
     - Eight edges a band, four measured, and a lead band before the first.
       The tap sweep's first tap waits eight periods in place of three.
     - Model rows at tt, ss and ff (runs j3-model-ss, j4-model-tt and
       j3-model-ff).
   * - J2
     - The settling run at ss missed lock by 253 ppm, because the stand-in
       rounded its modulus sum one ring cycle short every 40 to 90 cycles.
     - The stand-in's step limiter holds the step near a picosecond through
       each add pulse.
     - Row lock_corners at ss, 0.804 ppm (run j5-loop-ss).
   * - J3
     - The fractional settling run at tt stopped with a time step too small
       at an edge of div that a 44 ps step had reached.
     - A wider step limiter ahead of each edge of div in the fractional
       testbench, and a largest step of 20 ps in place of 50 ps in its
       settling run, since the next stop came in a modulator driver.
     - Row lock_fractional at tt, 2.413 ppm (run j9-frac-tt).

Two observations of the loop with junction areas are open. The ring's
edges read 3.09 dB more reference spur at ff than the vctrl ripple and the
local gain (-84.22 against -87.32 dBc, run j6-loop-ff), one path besides
vctrl that has not been measured, so spur_cross_check stands in the pending
list. The model now corrects the reference step faster than the transistors,
by 15.3%, 8.7% and 17.7% of their correction at tt, ss and ff (runs
j7-loop-tt, j5-loop-ss and j6-loop-ff, against 2.95%, 16.61% and 2.72%
before), within the 20% of model_agreement. The static offset's slope over
the window, which the model leaves out, has not been tested as the cause.


5 Review of the stored codes
----------------------------

A review of the logic, the model and the logic testbench found states that
the logic can reach outside the bandwidth, margin and relock rows. Its cases
are listed below with their fix and the run that covers each as built. Runs
named ``k1-*`` and ``k2-*`` are runs of ``signoff sim`` made while the fixes
were built, the model and loop runs on the schematic and the logic run at
RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A stored band was reused anywhere in its window, where the loop fell
       to 1.93, 1.56 and 1.55 MHz (ss, tt and ff) over the bands that the
       rule accepted.
     - high
     - The lookup takes a stored entry only where the search would choose
       its band, from the two valid centre counts that bracket the channel.
       The model's rows cover every channel with every band that the search
       or the lookup can choose with its counts one off either way.
     - Rows bandwidth_min, bandwidth_max and phase_margin over 293 to 302
       states a corner (runs k1-model-tt, -ss and -ff). Logic testbench
       cases stored_band_ss (30.0 to 29.3125) and stored_band_ff (21.0 to
       20.1797), and the band, trim and tap of every lock checked against
       the model's rules (run k2-logic).
   * - G2
     - Relock and cold lock left out 36 and 37 of the logic's cycles, missed
       the step from the window's low end, and left the release phase to
       rounding.
     - high
     - The package holds every count from the write to the release, which
       the model sums and the logic testbench checks. Each relock starts
       from both ends of the window with the release just after and just
       before a ring edge. The lock flag's time is printed beside relock.
     - Rows relock and cold_lock (runs k1-model-tt, -ss and -ff), and the
       release and flag of every locking case of the logic testbench (run
       k2-logic).
   * - G3
     - The lock detector marked its first window as slipped, so every lock
       flag came one window late and at a fixed cycle.
     - medium
     - The first window opens at the first divider edge seen after the
       release.
     - The lock flag 260 cycles after the release in every locking case,
       and case lock_loss_on_slip (run k2-logic).
   * - G4
     - The logic testbench allowed 2500 and 800 cycles and never checked the
       preset tap.
     - medium
     - Its limits are the rows in reference cycles, 1500 and 375 from the
       write to the lock flag, read from the limits file, and every lock's
       band, trim and preset tap are checked against the model's rules.
     - Every case of the logic testbench (run k2-logic). The planted fault
       band_search_compare failed 22 of its 25 cases on a patched copy
       (scratch run).
   * - G5
     - The register map gave TRIM_TARGET a reset of 2550, against 2507 in
       the logic.
     - low
     - The map gives the package's new value, 1725.
     - Register map, section 3.
   * - C9
     - A third Kv count of 192 cycles would take cold lock to 5.99 us.
     - medium
     - Three counts of 128 cycles at taps 0, 4 and 8. Each count takes 150
       cycles with its settling and hand-over, and a cold lock releases
       1026 cycles after the write.
     - Row cold_lock, 5.136 us at ss from the write (run k1-model-ss).
   * - C10
     - The search never compared band 0 with band 1, and the change rule
       needed two neighbours at the end bands.
     - low
     - The search's last step counts band 0 against band 1, and the lookup
       needs only the neighbour that exists.
     - Logic testbench cases end_band_zero and end_band_top, on two sets
       whose ring is scaled so that the end bands hold channels (run
       k2-logic), and the model's tests of the rules.
   * - G6
     - The documents said unconditionally that a stored change needs no
       search, yet cooling to -40 C at 0.735 V loses channel 30's lock.
     - low
     - The claim is narrowed to the fill's conditions.
     - Datasheet, sections 1, 3.3 and 4.2.

The bandwidth spread was the other part of this work. The trim now follows
the ring's gain at each channel's predicted lock tap, from three Kv counts
at taps 0, 4 and 8, with each tap's own weights for the two halves of the
window fitted to the ring's law at the three corners. A band split that
keeps the faster band only within 3/8 of the spacing from its centre keeps
the lock points off the weak end of the window. The model gives 3.47 to
4.18 MHz over every state at every corner (runs k1-model-tt, -ss and -ff),
inside the aim of 3.3 to 4.6 MHz, against 3.15 to 4.70 MHz before. At ff
the trim sits at 0 or 1, so the fast corner's bandwidth there is set by the
bottom of the trim range and not by the trim. The attempts are recorded in
the failure note on the parabola of three Kv counts.

The loop testbench ran again at the three corners with the trim of the three
Kv counts (runs k1-loop-tt, -ss and -ff) and the fractional testbench at tt
(run k1-frac-tt). Every loop row holds. The model now corrects the reference
step faster than the transistors by 15.9%, 8.8% and 18.6% of their
correction at tt, ss and ff, so model_agreement keeps 7% of its limit at ff,
and the ring's edges read 3.11 dB more spur than the vctrl ripple at ff, which
stood in the pending list. After the pump's reference cascode grew to 272
fins the difference at ff is 2.73 dB, inside the row (clean-clone CI of
commit 651047b), and the second path stays an open item.

6 Review of the layout stand-in
-------------------------------

The doubled wire loads moved the ring's rows by under 0.05%, so they told a
layout engineer nothing. An estimate of each block's area and of the routed
and local load of the nets that matter, a sweep of those loads, a loop run
with every local net doubled, a mismatch testbench and runs at the
crossings of the specification's ranges found the cases below. Runs named
``w8*``, ``wire-*``, ``mm-*``, ``cross-*`` and ``ci-*`` are runs of
``signoff sim`` on the schematic, and the model figures come from the model
testbench on those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The ring's top at ss falls under 7.5 GHz at 0.20 of the estimated
       layout load of its nodes, 56 fF a node, most of it the gates' fringe
       to the contacts that the transistor models leave out. The routed wire
       alone, 0.09 of the estimate, leaves 7.96 GHz.
     - high
     - None yet. A bank of fewer and longer devices would give the same
       step with less fringe, and an extraction of one stage and its bank
       should set the estimate first.
     - Runs wire-ring-ss-0.1 to -1 (``make wire-sweep``), and the pending
       item ring_range_layout_load.
   * - W2
     - With every local net at 0.30 fF the loop at tt misses model_agreement
       (23.64%) and spur_cross_check (5.33 dB), while the detector's reset
       pulse grows from 57 to 73 ps and the divider delay from 87 to 98 ps.
     - medium
     - None yet. The rows are judged at 0.15 fF, where both are met at tt.
     - Run w8-loop-tt-wire2x, and the pending items
       loop_wire2x_model_agreement and loop_wire2x_spur_cross_check.
   * - W3
     - The first divider cell's top input frequency had no row, so a cell
       that divides at 7.5 GHz but not at the ring's top, where the gain
       counts run, would pass.
     - medium
     - The testbench ``div_top`` finds the highest frequency at which the
       cell divides by 2 and by 3 and compares it with the ring's top at
       band 0 and tap 8 at the same corner.
     - Row divider_top_wire2x, 53.7% at ff and 159% and 171% at tt and ss
       with doubled wire loads (runs w8c-divtop-ff-w2, -tt-w2 and -ss-w2),
       and the planted fault cml_master_tail, which miscounts at ff and
       7.5 GHz (scratch run fault-divtop-ff on a patched copy).
   * - W4
     - The planted fault on the detector's reset reran the whole detector
       testbench at every corner and took most of the faults' 982 s in CI.
     - low
     - The reset test and the pump sign run in a testbench of their own,
       ``pfd_reset``, and the sweep keeps its reset checks under the row
       pfd_reset_sweep.
     - Rows pfd_reset and pump_polarity (runs ci-pfdreset-tt, -ss and -ff),
       22 reset errors with the fault at every corner (runs
       ci-pfdreset-fault-tt, -ss and -ff).
   * - W5
     - At ff, 0.735 V and -40 C with resistors and capacitors 20% high the
       divider gives no output edge after any release, and the ring
       testbench finds the first divider cell no longer dividing by 2 at
       band 0. The CML tail copies the beta multiplier, whose current falls
       faster than the load resistors rise, so the swing falls to 0.71 of
       that at tt.
     - high
     - None applied. A tail taken from the pump reference holds the swing
       within about 7% and divides there and at tt, ss and ff, and it also
       closes the early release at ss and -40 C. It broke the loop
       testbench's band sweep at tt, because ncml then recovers from the
       sweep's start through the reference amplifier's 2.2 uA tail, so the
       schematic keeps the beta multiplier's tail.
     - Runs cross-div-ff-rc-high and cross-ring-ff-rc-high, the trial runs
       mend-div-ff_rc_high and tail-loop-tt, and the pending item
       divider_crossing_rc_high.
   * - W6
     - At ss, 0.665 V and 125 C with resistors and capacitors 20% low the
       first divider cell's latches stop regenerating, and the divider
       gives no output edge at 7.5 GHz. The hold pairs' gain falls with the
       load resistors and the slow, hot devices' transconductance.
     - high
     - None found. The tail current is not the cause, since 10 to 20 fins
       in the tail source and the pump reference's tail gave no edge
       either. A latch with more hold gain is the candidate, and it has to
       keep the first cell's speed at 13.8 GHz.
     - Runs cross-div-ss-rc-low, probe-div-ss_rc_low and
       mend-div-ss_rc_low, and the pending item divider_crossing_rc_low.
   * - W7
     - At ff, 125 C and 0.665 V the pump's up current exceeds its down
       current by 2.15% at trim 0 and the bottom of the control window,
       over the 2% of pump_mismatch. The spread of 3.6 points over the
       window and the corners was centred 0.4 points high.
     - medium
     - The upper device of the PMOS reference, Npref_cas, has 272 fins in
       place of 256, which lowers the up current by about 0.37% at every
       condition and centres the spread.
     - Row pump_mismatch at tt, ss and ff (runs pm-pump-tt, -ss and -ff)
       and the pump's crossing runs cross-pump-*.
   * - W8
     - Under threshold offsets of 15 mV sigma the divider at 7.5 GHz gives
       no output at 5 of 20 seeds at tt and miscounts at 2 more. The seeds
       without output have the lowest ncml, because the 2-fin tail diode
       and its 12-fin mirrors carry their own offsets and starve every CML
       tail.
     - high
     - None in the schematic. On a trial copy a replica swing loop, which
       holds the drop across a replica of the CML load at 0.47 VDD and
       sets the tail source's gate, divided right at the five seeds
       screened, the two that stopped among them, and kept the divider
       rows at tt and ss. Over all 20 seeds at tt it left 8 wrong
       divisions, all at seed 9, whose first cell never divides by three.
     - Runs mm-mismatch-tt, dm-mm-tt, dm-a1-s01, dm-a1-s10, dm-a1-s3,
       dm-a1-tt20, dm-div-tt and dm-div-ss, and the pending row
       divider_mismatch.
   * - W9
     - Under threshold offsets of 15 mV sigma the pump reference ranges
       from 0.39 to 2.75 times nominal over 20 seeds at tt, and 17 seeds
       fail the bias row. Nsense_src and Nicp_src carry 15 uA in 36 fins
       below strong inversion, so a 15 mV offset moves the current by
       about a third.
     - high
     - None in the schematic. On a trial copy, mirrors of 32 one-fin units
       at 800 nm (gm/I of 8.9 per volt against 20.1) held the reference
       within -4.8% to +6.4%. The rows that use the bias have not been run
       on the trial copy.
     - Runs mm-mismatch-tt and bm-a1-tt, and the pending row
       bias_mismatch.
   * - W10
     - At seeds 5, 12, 14, 15 and 17 the vset buffer swings by 70 to
       160 mV. Its two halves close separate loops on vset with different
       offsets, so both output devices can be cut off at once, with no
       loop holding vset.
     - high
     - None in the schematic. On a trial copy a single loop, with ngate
       following pgate through a follower, gave no swing at any seed run,
       and with unit arrays left only seed 4 outside the tap window
       (+15.8 mV against 12.3 mV). The preset settling into C1 has not
       been run with it.
     - Runs mm-mismatch-tt, bm-a3-tt and bm-a3-tt-s1517, and the pending
       row bias_mismatch.
   * - W11
     - At seed 12 the bias starts but the start-up device is never
       released, because three offsets in the beta-multiplier core lower
       vn and the 2-fin sense device no longer outruns the 1 um pull-up.
     - medium
     - None in the schematic. On a trial copy the core built of one-fin
       units, a 2 um pull-up and a 4-fin sense device held kick under
       5 mV at every seed.
     - Runs mm-mismatch-tt and bm-a1-tt, and the pending row
       bias_mismatch.

7 Review of the logic's flow and the sign-off run
-------------------------------------------------

The landing CI of the crossing work, a whole sign-off run on this host
(run ``full1``) and the first runs of the logic through the stock flow found
the cases below. Runs ``f1`` and ``flow-trial`` are runs of the flow
testbench and its synthesis on the logic's RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The model testbench at tt ran past its 15-minute time-out in a
       loaded sign-off run, so every model row at tt had no value and the
       planted fault on the pump trim could catch nothing.
     - high
     - Every time-out of the sign-off configuration is doubled, and the
       model testbench's own is 20 minutes. The whole run stays over the
       30 minutes that CI aims at.
     - The landing CI of commit b63c0aa, and the open item ci_time.
   * - F2
     - With the pump's reference cascode at 272 fins, the model
       testbench's pump operating point with up held at trim 6 failed at
       ff under the default sparse solver, and every model row at ff had
       no value.
     - high
     - The pump deck uses KLU, which solves all 50 points at every corner
       and agrees with the sparse solver within 1e-5 where that converged.
     - Run ``full1`` (model at ff), the deck rerun in a scratch folder,
       and runs ``v2-model-ff`` and ``v3-model-tt``.
   * - F3
     - The divider and cnt8 clocks taken from the fast ring's top and
       timed with the slow Liberty missed by 54 ps in the 12-bit counter,
       a pairing that cannot occur on one die.
     - medium
     - Each Liberty corner is timed at the ring's top of its own corner,
       and the flow repairs at the slow ring's clocks.
     - Run ``flow-trial``.
   * - F4
     - The first constraints matched pfd_rst, preset and pump_en with the
       modulus outputs, and bounded the Gray synchroniser from registers
       that synthesis merges, leaving a one-cycle path between unrelated
       clocks.
     - medium
     - The modulus outputs are named exactly, and the Gray bound starts
       from the divider clock.
     - Run ``flow-trial``.
   * - F5
     - The flow testbench's first run stopped at its 30-minute limit in
       detailed routing, with 29,451 cells at synthesis, most of them the
       code table's registers.
     - high
     - None yet. The testbench stays outside the sign-off run, and its
       rows are open. Placement modes and a smaller hold margin are the
       candidates to shorten the run.
     - Run ``f1``, and the open rows flow_routed, flow_slack_slow and
       flow_slack_fast.
   * - F6
     - The analog top has one rst, which holds the detector and the
       divider, and one en, which turns on the bias and the pump, where the
       logic drives pfd_rst and div_rst, and bias_en and pump_en, apart.
       During the band search and the Kv counts the divider must run while
       the detector is held, so neither joining gives the logic's sequence.
     - high
     - None yet. Separate detector and divider resets and separate bias
       and pump enables on the top are the fix studied.
     - The open item top_reset_enable_split. No testbench joins the logic
       to the transistor top.
   * - F7
     - The testbenches joined ngspice's stderr to its stdout in one file,
       and a note from gmin stepping split a printed pump current at tt
       once the pump deck used KLU, so the model testbench stopped.
     - high
     - The simulation call catches stderr apart and appends it to the log
       after stdout, and scans both for errors.
     - The clean-clone CI of commit 651047b (model at tt), and run
       ``v3-model-tt``.

8 Review of the sign-off run's CPU
----------------------------------

A review of the run's cost measured the cases below on the landed benches.
Runs with a name beginning ``c1-`` to ``c4-`` are runs of the changed
testbenches on this host, and the document "Sign-off run CPU" gives every
testbench's CPU time in the clean-clone CI against the plan's share.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The command testbenches printed ngspice's analysis time, which is
       wall time under OpenMP, as CPU time, and ran up to four decks at
       once inside a run that already fills the cores. The loop testbench
       printed 3815 s at tt where its processes used about 2200 s.
     - high
     - Every testbench takes its CPU time from the operating system's
       account of its waited children, through one simulation module that
       the command testbenches import, and runs one simulation at a time.
       Each testbench has the plan's share of CPU time.
     - The table of the document "Sign-off run CPU", from the clean-clone
       CI of commit 9eb5755, and run ``c1-loop-tt`` (1906.6 s at tt, every row met).
   * - E1a
     - Runs repeated others. The pump testbench ran at a 2 ps step ceiling,
       the reset testbench of the detector repeated 9 of the detector
       testbench's runs, and the planted faults reran their rows at all
       three corners where one shows the slip.
     - medium
     - The pump runs at a 10 ps ceiling, the largest that runs at ff
       (failure note, Pump runs stopped at ff with a 20 ps step ceiling).
       The reset test and the pump sign are 11 runs of the detector
       testbench, which shares 9 of them with its sweep. Each circuit fault
       is aimed at a project row of one corner (pfd_reset_ss,
       bandwidth_max_ff and divider_top_wire2x_ff), with the locked rows
       unchanged.
     - Runs ``c2-pump-2ps-tt`` and ``c2-pump-10ps-tt`` (415.0 and 100.3 s,
       the same row figures), runs ``c2-pfd-tt`` against
       ``c2-pfd-before-tt`` and ``c2-pfdreset-before-tt`` (every figure the
       same), the planted faults caught in the clean-clone CI of commit 9eb5755, and
       runs ``fault-pump-ff`` and ``fault-cml-ff`` on patched copies.
   * - E1b
     - The mismatch testbench spent 10,514 of its 13,430 s at tt in
       whole-divider runs over every modulus, while its failures sit in the
       first CML cell.
     - medium
     - Each seed runs on the shortest decks that show a failure, from a
       settled state. The whole divider over every modulus is the make
       target ``mismatch-whole``.
     - The document "Mismatch testbench", section 4, with the short testbench
       beside the full sweep of run ``mm-mismatch-tt``.
   * - C11
     - The first shares could not hold what the testbenches must run, such
       as the divider's 714 input cycles at about 1.2 s a cycle.
     - high
     - The shares follow from the cost of a cycle and the cycles that the
       rows need. The divider runs the moduli 19 to 32 as one unbroken
       sequence at each frequency.
     - The table of the document "Sign-off run CPU", and run
       ``c3-div-tt``.
   * - C16
     - The modulus bit p[4] is never set between 19 and 32, so a
       sequence over those moduli cannot toggle every modulus bit. The
       plan's relock budget also still named an older cycle count.
     - low
     - The mismatch decks drive the first cells' swallow directly, and the
       whole-divider make target covers p[3:0] and ext. The relock row
       counts the logic's own cycles from the register write, and the
       lookup's cycles join it with the logic's table change, which is not
       built yet.
     - The mismatch testbench at tt, ss and ff in the clean-clone CI of
       commit 9eb5755, and row relock (model).
