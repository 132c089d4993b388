# Closed-loop bring-up

## 1 Design

The closed loop `pll` in `spice/pll.sp` joins the seven blocks as in the block
diagram of the architecture, section 1. The ring output (net `ring`) drives the
divider and the output buffer. The bias supplies the pump reference
(`icp_ref`), the CML tail bias (`ncml`) and the preset voltage (`vset`), and the
filter ties vctrl and the plate of C1 to `vset` while `preset` is high. The
reset `rst` holds both PFD flops clear and holds the divider in the state that
follows an output edge. Every net between blocks carries `{cwire}`. The
parents `spice/vco.sp` and `spice/mmd.sp` and the leaf cells are included by
the deck, never by `pll.sp`.

The ports of `pll` are listed in the following table. Buses are separate
ports, most significant bit first.

| port | direction | function |
| --- | --- | --- |
| ref | in | buffered 250 MHz reference, CMOS levels |
| en | in | bias and pump enable |
| preset | in | ties vctrl and C1 to vset while high |
| rst | in | holds the PFD clear and the divider after an output edge while high |
| band4 to band0 | in | ring band, band 0 fastest |
| trim3 to trim0 | in | pump trim, Icp = I(icp_ref)(24 + trim)/32 |
| tap3 to tap0 | in | ladder tap for vset, 0 to 8 |
| p4 to p0, ext | in | divider modulus (N = 30 is ext 0, p 01110) |
| clk_out | out | buffered ring output into the tile clock load |
| div | out | divider output to the PFD |
| cnt8 | out | third divider cell output, for the counters |
| vctrl | out | control voltage, for observation |
| vdd, vss | supply | analog supply and ground |

## 2 Loop testbench

The command testbench `benches/loop.py` (decks written by
`benches/loop_deck.py`) runs once per corner on the integer channel N = 30 at
7.5 GHz. It reads the corner header and the leaf netlist from signoff, prints
the corner and every netlist that it includes, and writes its decks, logs,
waveforms and the plots `loop_lock.png`, `transistor_lock.png` and
`model_step.png` into `SIGNOFF_DIR`. It exits non-zero when ngspice fails or
logs an error, when a measure or a figure is missing, when the stand-in fails
its own check, when either spur reading misses a known ripple, or when the
all-transistor run fails one of its checks (section 3).

The runs of one corner are listed in the following table, in the order in
which they are made. Every ring is loaded by the buffer with its tile clock
load and by the divider. In the scans, the law run and the spur floor run
only the divider's first cell and its converter are simulated, dividing by 2,
which loads the ring as the whole divider does. In every ring run vctrl is
driven through the vset buffer's 100 ohm and carries the filter's C2, whose
value is read from the leaf netlist, because the ring's kickback behind
100 ohm alone runs it 330 ppm fast at tt (failure note, Ring law measured
330 ppm fast behind the vset buffer's resistance).

| run | blocks simulated | result |
| --- | --- | --- |
| scan_0 to scan_4 | ring, first divider cell, buffer | band by successive approximation at tap 4 |
| scan_window | the same, two bands at taps 0, 4 and 8 | band whose window holds 7.5 GHz nearest its middle, pump trim by the logic's rule |
| law | the same, three rings half a tap apart about the predicted lock voltage | ring frequency against vctrl |
| divider | ring, whole divider, buffer, at the middle voltage of the law run and beside it | counts, delay, first edge after release, load of the whole divider |
| standin | two phase-domain stand-ins at the measured lock voltage | period spread and offset read back |
| settling | phase-domain stand-in, bias, filter, PFD and pump | lock error, settling spur, the model comparison over the whole run |
| first_edge | every block as transistors, to just past the first divider edge | the shift of the reference edges that places the all-transistor run in lock |
| transistor | every block as transistors, ten cycles in lock and ten after a reference step | counts, phase in lock, power, spur, correction, the model comparison after the step |
| floor | two rings at the lock voltage, one with a known ripple on vctrl | resolution floor of both spur readings, and both read back against a known ripple |
| model/* | the model testbench's block runs without its noise runs | the loop model's parameter set at the corner (`model/params.json`) |

The ring law is the quadratic through the three points of the law run, scaled
by the ratio of the divider run's frequency to the law run's middle point,
which has the same band and vctrl. The two runs share nothing else, so they
run at the same time. It is written as f0 (1 + kvf (v − v0) + kq (v − v0)²)
with f0 = 7.5 GHz, and v0 is the measured lock voltage. The preset tap is the
one nearest v0. The settling run, the two transistor runs, the spur floor run
and the model's block runs share only the codes and the law, so they run side
by side, and the testbench takes the time of the longest chain.

The two loop runs use the stimulus listed in the following table. The logic
is not simulated, so preset and rst come from sources that stand for its
flops.

| item | settling run | all-transistor run |
| --- | --- | --- |
| reference | 250 MHz pulse with 20 ps edges from 0.5 ns, 200 ohm, two inverters (2 and 4 fins) | the same source with its edges after the release moved by the first-edge run's shift, and 20 ps earlier from the eleventh compared edge on |
| control bits | tied to the rails through 1 kohm, en high, trim chosen by the scan | the same |
| preset | high for 16 reference cycles at the preset tap | low |
| rst | high at power-on to the first reference edge, then high for the last 4 preset cycles | high from the start to the release |
| release | preset and rst fall together 200 ps after the 17th reference source edge, through 1 kohm with 20 ps edges | rst falls in the same way after the second |
| start | operating point | vctrl and C1 at v0, ring nodes set apart, modulus register holding the word, every other node at zero |
| length | 16 + 500, 600 or 350 reference cycles at tt, ss or ff | 1.3 reference cycles to the release, then 20 compared cycles |
| integration | trap, step ceiling 50 ps, charge tolerance 1e-16 C | trap with the KLU solver, step ceiling 2 ps |
| loads | none on clk_out (no buffer), 1 fF on cnt8 | 50 fF on clk_out, 1 fF on cnt8 |

The release lag of 200 ps stands for the logic's clock tree, its flop and its
output resistance. The all-transistor run starts from initial conditions,
because no operating point is found for the whole loop at the fast corner.

The figures are listed in the following table. The lock error is read by
`model/lock.py` over the last 40 reference cycles, and the spurs by
`model/spur.py` at 250 MHz offset.

| figure | run | definition | unit |
| --- | --- | --- | --- |
| standin_spread_ps | standin | longest less shortest divided period at a held vctrl | ps |
| standin_offset_err_ppm | standin | worst error of the frequency offsets read back, 0 and 40 ppm | ppm |
| lock_err_ppm | settling | magnitude of the divider frequency error against the reference | ppm |
| settling_spur_dbc | settling | spur from the vctrl ripple over the last 40 cycles and the local gain kvf f0 | dBc |
| settle_cpu_per_ref_s | settling | analysis CPU time per reference cycle | s |
| count_errors | transistor | periods of the 20 after release that do not count 30 ring periods, the first from the release | |
| first_phase_ps, first_phase_abs_ps | transistor | first compared phase error, and its magnitude | ps |
| lock_phase_ps | transistor | largest phase error over the ten cycles in lock | ps |
| power_mw | transistor | average power from the loop supply over the ten cycles in lock (the reference inverters have their own) | mW |
| spur_dbc | transistor | spur from the vctrl ripple over the ten cycles in lock and the local gain | dBc |
| spur_lock_edges_dbc | transistor | spur from the ring's edges over the same cycles | dBc |
| spur_cross_db | transistor | magnitude of the difference of the two | dB |
| step_correction_ps | transistor | first less tenth phase error after the reference step | ps |
| correction_mv | transistor | mean vctrl over the tenth cycle after the step less over the last cycle before it | mV |
| spur_floor_ripple_dbc, spur_floor_edges_dbc | floor | both readings on a ring without ripple | dBc |
| spur_known_ripple_err_db, spur_known_edges_err_db | floor | both readings less the known level of a ripple on vctrl | dB |
| step_err_transistor_pct | transistor | largest difference of the model from the ten cycles after the step, share of their correction | % |
| step_err_settling_pct | settling | largest difference of the model from the whole settling run, share of its step | % |
| step_err_pct | both | the worse of the two | % |
| whole_cpu_per_ref_s | transistor | analysis CPU time per reference cycle of the whole loop | s |
| whole_settling_min | transistor | that time for the cycles of the settling run | min |
| cpu_s | all | analysis CPU time summed over every run | s |

## 3 Two runs in place of one

The whole loop on transistors costs about 30 s of CPU per reference cycle,
so a settling run of 516 cycles would take over four hours at each corner, and
the limit is 30 minutes. The testbench therefore uses the two runs that the
specification, section 11, allows in place of the whole run. Their costs are
recorded in the loop cost note (Loop testbench CPU time, sections 1 and 2).

The settling run has the ring and the divider replaced by the phase-domain
stand-in fitted at the corner (section 4), and the bias, filter, PFD and pump
as transistors. It gives lock_err_ppm, and the settling spur under its own
name.

The all-transistor run starts in lock. C1 and C2 start at v0, so the run
needs nothing from the settling run. rst is held from the start to the
release, which keeps the logic's lag, and a stray divider edge from the start
falls while the detector is held (failure note, Transistor run started
230 ps from lock by its own pre-run). The first divider edge after the
release always falls on a ring edge of the same run, so a first run of the
same deck, ending three ring periods past the predicted edge and with the
reference edges after the release moved beyond its end, finds it. The
reference edges after the release are then moved by the time from the
reference edge a period after the last one before the release to that
divider edge, within the gap in which the detector has seen no edge. The
first compared phase error lies within 0.22 ps of zero at the three corners.

Ten cycles in lock follow, and the reference source's edges then come 20 ps
earlier for ten more. The source is the testbench's, not the IP's. The
testbench fails unless every period counts 30, the first compared phase error
lies within 30 ps, the phase error stays within 30 ps over the ten cycles in
lock, and after the step the phase error falls and vctrl rises. A wrong
count moves the phase by a ring period (133 ps) in one cycle, so the bound
of 30 ps is well clear of both the placement and a count error.

The spur is read twice over the ten cycles in lock, from the vctrl ripple and
the local gain kvf f0 of the law, and from the ring's edges. Both remove a
trend of order 4, because the phase still relaxes from the start as an
exponential (failure note, Spur from the ring's edges read the lock
transient). The spur floor run gives the resolution of each reading. A ring
at v0 with no ripple reads at most -123.8 dBc from its edges and -126.6 dBc
from its vctrl, and a ring with a known ripple of -70.2 to -71.0 dBc on vctrl
is read within 0.05 dB by both. Both spurs of the loop lie more than 35 dB
above those floors.

The model is compared with both runs, always with the parameter set that the
model testbench's own block runs make at the corner. Against the settling run
it starts from the state at the first compared edge after the release, and
the largest difference is taken as a share of the first phase error. Against
the all-transistor run it starts from the state at the first compared edge
after the step, with vctrl and C1's plate taken against the transistor
loop's own lock voltage, and the largest difference over the ten cycles is a
share of the correction that they make. That lock voltage is the one at which
the model, run from the first compared edge in lock, comes nearest the ten
phase errors in lock, because a few tens of ppm between the law and the
loop's ring move the phase by as much as the correction's share allows
(failure note, Model against the transistor run off by the lock voltage). The
row model_agreement takes the worse of the two comparisons. A share of the
step over ten cycles would pass a model with half the pump current, since ten
cycles make only about a third of the correction, and a share of the
correction does not (test `tests/test_lock.py`).

The results of the two runs at the three corners are listed in the following
table (runs k1-loop-tt, k1-loop-ss and k1-loop-ff, schematic with junction
areas, with the trim of the three Kv counts).

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| lock error, settling run (ppm) | 0.194 | 0.723 | 0.100 |
| settling spur (dBc) | -102.41 | -100.81 | -101.50 |
| counts of 30, transistor run | 20 of 20 | 20 of 20 | 20 of 20 |
| first compared phase error (ps) | -0.16 | -0.20 | -0.14 |
| largest phase error in lock (ps) | 7.58 | 7.81 | 7.93 |
| spur from vctrl ripple, in lock (dBc) | -93.88 | -83.61 | -87.37 |
| spur from ring edges, in lock (dBc) | -93.89 | -83.34 | -84.26 |
| power in lock (mW) | 8.391 | 5.515 | 13.307 |
| correction after the step (ps) | 8.17 | 9.60 | 9.10 |
| vctrl after the step (mV) | +0.283 | +0.295 | +0.312 |
| loop's lock voltage less v0 (mV) | -0.200 | -0.224 | -0.187 |
| model against the transistor run (% of correction) | 15.91 | 8.75 | 18.57 |
| model against the settling run (% of step) | 3.92 | 2.55 | 2.37 |

In lock the phase error falls by about 7.5 ps over the ten cycles, because
vctrl lies above v0 at the release, from the start of the pump and bias from
zero, and relaxes toward C1. The spur in lock lies 8 to 17 dB above the
settling run's, which has settled for hundreds of cycles, because the loop
is still correcting that start. At ff the ring's edges read 3.11 dB more
spur than the vctrl ripple and the local gain, so a second path modulates
the ring by about as much as vctrl there. That path has not been measured.
After the pump's reference cascode grew to 272 fins the difference at ff is
2.73 dB (clean-clone CI of commit 651047b), so the row spur_cross_check is
met, and the second path stays an open item (spur_second_path_ff).

The model corrects the step faster than the transistors, by 15% and 18% of
their correction at tt and ff. Before the junction areas the same runs gave
2.95%, 16.61% and 2.72% at tt, ss and ff (runs i14-loop-tt, -ss and -ff).
The detector's static offset, which moves by about 4 ps over the control
window at tt (run pfdbias-pfd4-tt), is not in the model. It has not been
tested as the cause.

## 4 Phase-domain stand-in

`vco_mmd_behav` in `spice/behavioural/vco_mmd_behav.sp` replaces the ring
and the divider in the settling run. It integrates the ring phase in ring
cycles from the ring law with an XSPICE integrator, so no node runs at
7.5 GHz. A count edge falls where the ring phase reaches the sum of the
moduli so far, and the output rises the measured divider delay later. Both
edges are smooth functions of the phase within the period (a tanh of its
sine), so no edge waits for a time point. A capacitor on a node driven by
narrow bumps at the count edge and the rising output edge, and by wider
bumps around both output edges, holds the time step near a picosecond
across them, because no breakpoint marks them.

Each count edge opens a gate of about 10 ps. Inside it a pulse pulls the sum
to the held sum plus the new modulus, and while the gate is closed the held
sum follows the sum. Both are read rounded to whole numbers, so every period
holds exactly its modulus in ring cycles, whatever the delays of the
registers and the shape of the pulse. During the gate the count is held
high, the output low and the step limiter off, because each whole number
that the rounded sum passes moves them abruptly.

The modulus bits pass the register pipeline of the divider, p through one
register and ext through two, clocked by the count edge, so that the word
presented after edge k sets the period from edge k+2 to edge k+3. While rst
is high the output and the count are held high, the ring phase is pulled to
zero and the sum to the modulus in the register, so the first output edge
after release comes N ring periods plus the delay later. Unlike the
divider's register, which keeps the word of its last edges, the stand-in's
registers load the pins while rst is high. In the loop runs the word is
already in the register at the hold, so the two agree. cnt8 is held low.

The stand-in is checked alone at each corner, at the measured lock voltage,
with a second stand-in whose law is moved by 40 ppm. The test
`tests/test_standin.py` runs the same deck with a fixed law and no kit. It
checks the period spread, offsets of 0 and ±40 ppm, the law in vctrl, the
first edge after release, a hold asserted while running and the register
pipeline.

## 5 Other stand-ins

The other stand-ins in `spice/behavioural/` have the ports of the blocks that
they replace. They serve bring-up, never the IP. The XSPICE delays are all set
explicitly. They are listed in the following table.

| subcircuit | model |
| --- | --- |
| pfd_behav | two XSPICE flip-flops with an AND reset of 25 ps, outputs through 200 ohm |
| cp_behav | B-source currents I(icp_ref)(24 + trim)/32, fading within 50 mV of either rail |
| lpf_behav | R1, C1 and C2 with 100 ohm preset switches |
| vco_behav | phase integrator (XSPICE int) with a quadratic law in vctrl and a bank law in band |
| mmd_behav | XSPICE down counter that loads N. The rising edge of out is the input edge, gated by the count and delayed by a lossless line (parameter delay) |
| bias_behav | 15 uA scaled by VDD and 1/rfactor, ladder tap on vset through 50 ohm |
| buf_behav | B-source stage through 100 ohm |

## 6 Bring-up record

Each transistor block was swapped in as its schematic appeared, with the rest
as stand-ins, in the order in which the blocks appeared. The first runs are
listed in the following table. Every figure comes from the schematics of the
blocks named, and cpu_s is the testbench total. In these runs the settling
run kept a 7.5 GHz ring stand-in and ran 280 reference cycles at a 2.5 ps
step, the reference was delayed by 50 ps, and no run had rst.

| step | corner | transistor blocks | options | lock_err_ppm | ref cycles | cpu_s |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | tt | none | `--whole --behavioural all` | 0.70 | 280 | 75 |
| 2 | tt | vco | `--whole --behavioural bias,lpf,pfd,cp,mmd,buf` | 15.3 | 280 | 1069 |
| 3 | tt | pfd, cp | `--whole --behavioural bias,lpf,vco,mmd,buf` | 0.31 | 280 | 907 |
| 4 | tt | vco, pfd, cp, buf | `--behavioural bias,lpf,mmd` | 8.82 | 291 | 1004 |
| 5 | ss | vco, pfd, cp, buf | `--behavioural bias,lpf,mmd` | 39.8 | 291 | 888 |
| 6 | ff | vco, pfd, cp, buf | `--behavioural bias,lpf,mmd` | 0.07 | 291 | 1273 |
| 7 | tt | vco, pfd, cp, buf, bias, lpf | `--behavioural mmd` | 8.33 | 291 | 1573 |
| 8 | ss | vco, pfd, cp, buf, bias, lpf | `--behavioural mmd` | 38.5 | 291 | 1448 |
| 9 | ff | vco, pfd, cp, buf, bias, lpf | `--behavioural mmd` | 0.11 | 291 | 2231 |

In steps 1 and 3 the ring stand-in has its default law, so the preset tap
sits at the lock voltage and only the 50 ps phase error is left to settle.
With the transistor ring, the lock voltage at the typical corner is 0.341 V
in band 7, so the preset at tap 4 (0.350 V) starts the loop 0.5% fast, and
the local gain there is 4.5 GHz/V (Kv/f of 0.60 per volt, not 0.45). At trim
8 the loop is then overdamped. A hand calculation with that gain, 23 uA and
the filter gives a damping factor of 1.23 and a slow closed-loop pole at
0.74 MHz. At the slow corner R1 C1 is 1.44 times longer and the preset error
is 0.45%. An exponential fitted to the phase error after 0.7 us of the
settling runs has a time constant of 348 ns in step 4 and 317 ns in step 5,
and it reaches 10 ppm over 40 cycles after about 256 cycles at the typical
corner and 358 cycles at the slow corner (5 ppm after 316 and 413). The lock
error after 280 cycles therefore misses the specification's limit of 10 ppm at the slow
corner, and lies close to it at the typical corner, where it also depends on
the phase at release (15.3 ppm in step 2 against 8.8 ppm in step 4).

In steps 4 to 9 the lock run counted 30 ring periods in each of its ten
divider periods and lowered vctrl by 1.05 to 1.13 mV, which is the right sign.
The power of those lock runs (7.6 mW at tt, 4.8 mW at ss and 12.5 mW at ff in
steps 4 to 6, and 7.7, 4.9 and 12.7 mW in steps 7 to 9) leaves out the
divider, which was a stand-in throughout. The settling run alone took 1346 s,
1263 s and 1847 s in steps 7 to 9, and the spur was -85.6, -81.2 and
-80.7 dBc.

The divider schematic was not in the project when these runs were made, so no
run had every block as transistors, and none of them gives a figure for the
lock, spur or power rows of the specification.

The first runs with the phase-domain stand-in and the resets are listed in
the following table. They were made with an earlier testbench, whose lock
run was released after a pre-run of the divider, started about 240 ps from
lock and ran ten divider periods without a reference step, and whose law run
drove vctrl through 100 ohm alone. They do not describe the present
testbench, whose runs are given in section 3. The lock error and the spur
come from the settling run, and the power, counts and correction from that
lock run.

| corner | lock error (ppm) | spur (dBc) | power (mW) | counts of 30 | correction (mV) | stand-in spread (ps) | stand-in offset error (ppm) | CPU (s) | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.059 | -104.5 | 8.50 | 10 of 10 | +8.30 | 0.016 | 0.013 | 1344 | `loop-tt` |
| ss | 2.853 | -98.3 | 5.53 | 10 of 10 | +7.36 | 0.014 | 0.022 | 1313 | `loop-ss` |
| ff | 0.016 | -102.1 | 13.61 | 10 of 10 | +9.07 | 0.018 | 0.028 | 1322 | `loop-ff` |

The centred loop later read 0.461, 1.535 and 0.005 ppm with that testbench
(runs t3-loop-tt, -ss and -ff), with five divider periods in its lock run.

## 7 Options

The options of `benches/loop.py` are listed in the following table. Signoff
runs it without options.

| option | effect |
| --- | --- |
| `--behavioural LIST` | runs the blocks in LIST (comma-separated, or `all`) as stand-ins; vco and buf need `--whole` |
| `--whole` | one settling run of the blocks as chosen, in place of the two runs |
| `--cycles N` | reference cycles of settling after release (500 at tt, 600 at ss, 350 at ff) |
| `--trim T` | pump trim in place of the chosen one |
| `--band B --tap T` | preset codes as given, skipping the ring scan |

A `--whole` run of fewer than 80 settling cycles prints only its CPU time,
which serves timing runs. Without `--whole`, `--cycles` takes at least 81.

## 8 Fractional channel

The testbench `benches/frac.py` runs the settling run of section 4 on a
fractional channel, N = 26 + 23130/65536 (6.588 GHz), with the MASH 1-1
modulator in the loop through d_cosim. The fraction presents every modulus
from 25 to 28 within 200 cycles, which 21845/65536 does not. The band scan,
the law, the divider and the stand-in check run as in the integer testbench.

The modulator takes its word and leaves reset during the preset, at least
six divider edges before rst holds the divider, so the moduli after release
are the channel's. The testbench fails unless every modulus after release
lies in 25 to 28 and matches the modulator's own sequence from its third
period, and unless the mean modulus over the window lies within 2/100 of N.

The loop settles for 300 reference cycles after release and the lock error
is taken over the next 100. At tt a 100-cycle window that starts 200 cycles
after release already reads 5.4 ppm (run lead-frac2-tt, which settled for
400). It is the stand-in's frequency integrated over the window against
N times the reference frequency, because single divided periods move by up
to a ring period with the modulator's phase. The testbench prints the error
over the 100 cycles before the window as well. It fails unless the law
integrated between the count edges at the ends of the window gives the sum
of the window's moduli within 1 ppm (failure note, Ring phase from the
moduli disagrees with the integrated law).

Each modulator output carries a step limiter, as the stand-in's edge does,
because a 20 ps step across a modulator edge into its drivers stopped the
run with a time step too small.
The fractional settling run takes the 50 ps step ceiling of the integer
settling run, and drops the stand-in's step limiter at its count edges as
that run does. The limiter on the modulator outputs still holds the step
across their edges, so the wider ceiling only lengthens the steps between
edges. From one ring law at tt, 76 cycles at 50 ps took 29113 time points
and 292 s of CPU against 36673 points and 344 s at 20 ps, run side by side
(scratch runs frac-step50 and frac-step20). The whole run at 50 ps read
3.663 ppm with no modulus error and a phase check of -0.021 ppm (run
t1-frac-tt), against 3.61 ppm at 20 ps (run fin2-frac-tt).

The fractional testbench also runs ten reference cycles in lock with every
block as transistors and the modulator in d_cosim, beside its settling run.
It starts as the integer all-transistor run does, with C1 and C2 at the
fractional law's v0 and a first run that places the reference edges on the
first divider edge. The divider is held from the start, so no divider edge
can take the modulator out of reset as the preset cycles do in use. A
testbench pulse source therefore clocks the modulator while div is held high,
through an AND with div that passes div alone once the pulses end. It gives
one edge in reset and seven after the modulator's release, the least number
at which the two words before the hold are equal (26 and 26 for this
channel), and the divider's register starts holding that word. The divider
then counts the modulator's sequence unbroken from its third word.

Each period's modulus is taken from the modulator's pins, the held word for
the first two periods and then the word that each divider edge clocked out,
read 2 ns after that edge. The testbench fails unless every period counts its
modulus, the moduli are the MASH sequence from reset, and the modulator saw
exactly the planned clock edges before the release. In run k1-frac-tt, with
junction areas, the ten periods counted 26, 26, 27, 26, 26, 27, 26, 27, 26,
26, each its modulus, with phase errors of -66.4 to 73.9 ps that follow the
sum of the moduli less N. The settling run of the same testbench read
1.819 ppm, with a largest step of 20 ps (failure note, The fractional
settling run stopped at an edge of div). lock_fractional stays the settling run's figure, and the count
errors of the transistor run are printed beside it as
transistor_count_errors.
