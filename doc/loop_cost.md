# Loop testbench CPU time

## 1 Settling run

The settling run of the loop testbench simulates 16 reference cycles with
preset high, then 500 at tt, 600 at ss and 350 at ff. Section 6 gives the
reason for its length. Its cost
per reference cycle in three forms is listed in the following table. Each
figure is ngspice analysis CPU time at the typical corner, divided by the
reference cycles simulated.

| settling run | ring and divider | step ceiling | CPU per reference cycle (s) | run |
| --- | --- | --- | --- | --- |
| first | 7.5 GHz ring stand-in (`vco_behav`), counter divider stand-in (`mmd_behav`) and the transistor buffer | 2.5 ps | 9.24 | `loop-before-tt`, 20 cycles |
| second | phase-domain stand-in (`vco_mmd_behav`) with every step limiter term, no buffer | 20 ps | 1.33 | `loopfast-base-tt`, 516 cycles |
| present | phase-domain stand-in without the count edge terms, no buffer | 50 ps | 1.12 | `fin2-loop-tt`, 516 cycles |

The first run was repeated with `--whole --behavioural vco,mmd --band 7
--tap 4 --cycles 20`, with the testbench as it then stood. It took 184.9 s
for 20 cycles, with a nearly even 1720 time points in every cycle. The bias,
filter, PFD and pump are transistors in every form. The stand-in ring runs at
7.5 GHz, so the step stays at the ceiling throughout, while the phase-domain
stand-in lets the step grow between edges.

The stand-in's step limiter holds the step near a picosecond across each
count edge, since a new modulus is taken there. The settling run keeps the
modulus fixed, so a late count edge changes nothing, and the run drops those
terms. This also let the step ceiling rise from 20 ps to 50 ps. An 80 ps
ceiling stopped the run at the typical corner (failure note, Settling run
stopped at an 80 ps step ceiling). The run now takes 257 time points per
reference cycle, against 374 before. The stand-in check runs with the same
ceiling and limiter.

## 2 Whole loop on transistors

The all-transistor run has every block as transistors, and its CPU time per
reference cycle is that of the whole loop. The following table gives it at
each corner, with the time that a whole-loop settling run of the settling
run's cycles would take at that rate. The three corners ran at the same time
on eight cores.

| corner | CPU per reference cycle (s) | settling run's cycles | whole-loop run (min) | run |
| --- | --- | --- | --- | --- |
| tt | 28.6 | 516 | 246 | `i14-loop-tt` |
| ss | 27.9 | 616 | 287 | `i14-loop-ss` |
| ff | 29.0 | 366 | 177 | `i14-loop-ff` |

At every corner a whole-loop run would take several times the 30 minutes
that a run may take, so the testbench uses the two runs that the
specification, section 11, allows in place of one.

## 3 One corner of the testbench

The CPU time of each run of the testbench, in seconds, is listed in the
following table. The figures come from the runs `i14-loop-tt`, `-ss` and
`-ff`, which ran at the same time next to each other.

| run | tt | ss | ff |
| --- | --- | --- | --- |
| scans (scan_0 to scan_4, scan_window) | 53.2 | 48.2 | 57.1 |
| law | 28.6 | 25.8 | 32.5 |
| divider | 106.8 | 111.3 | 124.9 |
| standin | 1.6 | 1.8 | 2.1 |
| model testbench's block runs | 173.2 | 170.8 | 210.1 |
| spur floor | 232.8 | 221.0 | 237.1 |
| first edge | 122.7 | 121.8 | 122.4 |
| transistor | 613.6 | 598.8 | 620.9 |
| settling | 672.4 | 753.0 | 524.2 |
| total (cpu_s) | 2005.1 | 2052.6 | 1931.5 |

The scans, the law and divider runs and the stand-in check run in turn.
Then four chains run side by side: the settling run, the first-edge run
followed by the transistor run, the spur floor run, and the model
testbench's block runs. The testbench takes the time of the longest chain,
the settling run at tt and ss (672 and 753 s) and the two transistor runs at
ff (743 s). The runs that the all-transistor run started in lock, the spur
floor and the model's block runs add took 1112 to 1191 s of CPU a corner in
these runs, in place of 179 to 184 s for the earlier five-cycle lock run
(runs fin2-loop-tt, -ss and -ff, made on a less loaded host).

## 4 Steps of the cut

Each step was measured on its own at the typical corner, in scratch runs from
the codes and ring law of `loopfast-base-tt`. The following table lists them.

| step | before (s) | after (s) | runs |
| --- | --- | --- | --- |
| KLU solver, lock deck over its first 12 ns | 104.8 | 88.9 | `loopfast-klu2-tt` |
| KLU solver, settling deck over 97 cycles | 124.7 | 123.8 | `loopfast-s20-tt`, `loopfast-s20k-tt` |
| lock run with 5 comparisons in place of 10 | 478.3 | 274.8 | `loopfast-base-tt`, `loopfast-lock5-tt` |
| lock run released after the second reference edge, with KLU | 274.8 | 195.7 | `loopfast-pre-lock-tt` |
| divider run released at 4.5 ns in place of 8.5 ns, with KLU | 127.7 | 89.6 | `loopfast-pre-div-tt` |
| settling run without the count edge terms, 40 ps ceiling | 686.7 | 574.8 | `loopfast-s40c0-tt` |
| the same at a 50 ps ceiling | 686.7 | 466.4 | `loopfast-s50c0-tt` |

KLU gives the same time points as the default solver on the transistor ring
(6071 in both lock decks), so every deck with the transistor ring uses it.
The phase-domain decks gain nothing from it and keep the default solver.

The divider run and the lock run now hold the divider for 2 ns before the
release, in place of 4 ns and 6 ns. The divider run gave the same delay and
first edge at every corner, as the following table shows.

| corner | delay before (ps) | delay after (ps) | first edge before | first edge after | runs |
| --- | --- | --- | --- | --- | --- |
| tt | 73.5 | 73.5 | -0.75 | -0.74 | `loopfast-base-tt`, `loopfast-pre-div-tt` |
| ss | 93.1 | 93.1 | +0.30 | +0.32 | `loopfast-base-ss`, `loopfast-pre-div-ss` |
| ff | 68.8 | 68.8 | -0.79 | -0.78 | `loopfast-base-ff`, `loopfast-pre-div-ff` |

The first edge is given in ring periods from N ring periods and the delay
after release. At the release of the lock run vctrl lay 3.4 mV below v0 at
tt, 1.8 mV at ss and 5.5 mV at ff (`loopfast-final-tt`, `-ss` and `-ff`).

The settling run at the slow corner read the same figures at both settings,
-2.91 ppm and -98.31 dBc at 50 ps without the count edge terms
(`loopfast-s50c0-ss`) against -2.94 ppm and -98.30 dBc at 20 ps with them
(`loopfast-s20c1-ss`).

## 5 Length of the all-transistor run

The all-transistor run simulates 1.3 reference cycles to the release, then
ten compared cycles in lock and ten after the reference step, and ends a
quarter period after the last reference source edge. The first-edge run
simulates the same deck to three ring periods past the first divider edge
after the release, about 2.2 reference cycles. Ten cycles in lock are the
fewest that show the phase bounded once the start has relaxed, and ten after
the step the fewest whose correction (7.6 to 8.4 ps) the comparison with the
model can resolve. Five cycles after the step would make about half of that
correction.

## 6 Length of the settling run

The settling run's length comes from the sampled loop model of the centred
loop, not from trials against the lock row. The model starts half a tap from
the lock voltage, the furthest the preset tap can lie, with the release lag
of 0.2 ns, and times the lock error over each 40 cycles as the testbench
does. The following table gives, for each corner, the cycle after release
from which that error stays within 10 ppm, the lock row's limit, and within
1 ppm, with the testbench's own lock error at the corner's count.

| corner | within 10 ppm | within 1 ppm | cycles run | lock error (ppm) | run |
| --- | --- | --- | --- | --- | --- |
| tt | 338 | 457 | 500 | 0.327 | `fin2-loop-tt` |
| ss | 452 | 638 | 600 | 1.261 | `fin2-loop-ss` |
| ff | 214 | 255 | 350 | 0.003 | `fin2-loop-ff` |

Each corner runs about 150 cycles past its 10 ppm point. The model figures
come from the model testbench's sets of the centred circuit (runs
`fin-model-tt`, `fin-model-ss` and `fin3-model-ff`). A single count of 750
cycles at every corner, tried first, cost about 1300 s of CPU a corner and
put CI near 36 minutes.

The fractional testbench judges the mean over its last 100 cycles against
100 ppm at the typical corner. On the same start the model holds that mean
within 100 ppm from cycle 259 and within 10 ppm, where the modulator's own
wander is counted in full, from cycle 402. The fractional run lasts 300
cycles and then its 100-cycle window, 400 in all, and reads 3.61 ppm (run
`fin2-frac-tt`, 935.9 s of CPU).

## 7 Place in the sign-off run

`signoff run` starts its runs in the order of the specification's rows,
eight at a time, and then runs the planted faults side by side, each with
two of its corners at a time. The ring, buffer and divider runs fill the
eight places at the start. The loop runs of the three corners and the
fractional run start as the first divider runs and the model runs end, and
the fractional run, which starts last, sets the end of the rows. The
divider testbench holds about two fifths of the CPU time of all rows, so the
rows cannot end much before the fractional run however the loop runs are
cut. The planted fault on the model rows runs the model testbench twice in
turn, so the faults take about twice its time.

The testbenches were changed as listed in the following table to shorten
that chain. Every change keeps each figure of the testbench it touches.

| change | effect | runs |
| --- | --- | --- |
| lock run beside the settling run, in the loop testbench | the testbench takes the runs before the settling run and then the settling run alone; figures at tt, ss and ff equal those of the fin2 runs | `t1-loop-tt`, `-ss`, `-ff` |
| law run and divider run side by side, the divider at the law run's middle voltage | the load of the whole divider is read against the middle point of the law run; the ring law at ss moved by 4 uV in v0, and the lock errors read 0.461, 1.535 and 0.005 ppm against 0.327, 1.261 and 0.003 ppm | `t3-loop-tt`, `-ss`, `-ff` |
| fractional settling run at the 50 ps ceiling of the integer run | 21% fewer time points and 15% less CPU over 76 cycles (Closed-loop bring-up, section 8) | `frac-step20`, `frac-step50`, `t1-frac-tt` |
| KLU in the divider testbench | 5% less CPU on four releases run side by side, same figures | `t0-div-tt`, `t1-div-tt` |
| pump, ring and edge stages of the model testbench side by side | the testbench takes the bias run, the ring stage and the noise runs, which shortens the planted fault on the model rows most, as it runs alone | `t1-model-tt` |
| modulator testbench beside the Python tests | `make test` took 35 s against 57 s | local runs |

The host that made these runs ran six to eight simulations at once, so
their CPU times are about 2.4 times those of the fin2 runs and are compared
only with runs made beside them.

The clean-clone CI of the changed testbenches (commit b1ae73a, on this
host) took 3189 s with exit 0. The rows took 2771 s and the faults 372 s.
The fractional run started 1087 s in and ended at 2817 s, last of the rows.
The same host took 2.0 to 2.3 times the CPU time of the earlier host for
the same work in the divider, model and logic testbenches. On the earlier
host the clean-clone CI before these changes took 1877 s, and 1955 s on the
CI machine. On that scale the run projects to 1440 to 1650 s on the CI
machine, 24 to 28 minutes. The landing CI run gives the figure itself.

A second clean-clone CI, on commit 32450a0, took 3761 s with exit 0 and the
same figures in every row. In it the host took 15 to 31% more CPU time than
in the first for the same testbenches (ring, divider, model, logic, loop and
fractional), so its longer wall time is the host's and projects to the same
range.

A clean-clone CI on commit 24053f7, which starts the all-transistor run in
lock and adds the spur floor and the model's block runs to the loop
testbench and a transistor run to the fractional testbench, took 1937 s with
exit 0 on this host, with nothing else running on it. The rows took 1704 s
and the faults 213 s. The loop testbench took 1118 to 1141 s a corner from
start to end (2392 to 2495 s of CPU), and the fractional testbench 1180 s
(1884 s of CPU), ending last of the rows. Every figure equals that of the
runs i14-loop-tt, -ss, -ff and a2-frac-tt.

A clean-clone CI on commit 2bbeca1, which gives every device junction
areas, feeds the divider, pump and detector testbenches from the bias block
and takes the output duty from the ring, took 3566 s with exit 0 on this
host. The long divider run (two simulations) ran beside it for the whole
time, so the host ran about ten simulations on its eight cores. The rows
took 2558 s and the faults 993 s, most of the latter in the detector
testbench, which now runs 29 points at three taps (470 to 630 s of CPU a
corner). The loop testbench took 1480 to 1550 s a corner from start to end
(3115 to 3375 s of CPU, against 2392 to 2495 s before), and the fractional
testbench started 911 s in and ended at 2573 s (2623 s of CPU), last of the
rows. The run is over the 30 minutes that CI aims at. How much of the
growth comes from the junction capacitance and how much from the crowded
host has not been measured on an idle host.

The clean-clone CI of the stored-code work (commit 2aa00e6) took 49.5
minutes of wall time and 285 minutes of CPU on 8 cores, with the rows in
1957 s and the planted faults in 982 s. The model testbench now takes 250 to
290 s of CPU a corner (runs k1-model-tt, -ss and -ff), against 130 to 170 s
before, because its relock covers every channel with every band that the
logic can choose, from both ends of the window with the release phase both
ways, about 3,600 settling runs a corner. The run is still over the 30
minutes that CI aims at.

## 8 Benches cut

The cuts below were made before the plan gave each testbench a share of CPU
time. The detector's two testbenches have since been joined again, so that
no run is made twice, as the document "Sign-off run CPU" describes in
section 2.

### Detector testbench split

A planted fault reruns the testbench of its row at every corner. The fault on
the detector's reset reran the whole detector testbench, 29 runs of 16 ns at
three taps, and made up most of the 982 s that the faults took in the CI of
commit 2aa00e6. The reset test and the pump sign now run in a testbench of
their own, `pfd_reset`, and the fault reruns only that one. The following
table lists the two testbenches.

| testbench | runs | figures | rows |
| --- | --- | --- | --- |
| `pfd` | 27, at -10, 0 and +10 ps and at six offsets 0.5 to 2 ps either side of the static offset, taps 0, 4 and 8 | deadzone_ps, static_offset_ps and those of each tap, reset_errors, reset_pulse_ps, cp_power_uw, pfd_power_uw, the charges at -10, 0 and +10 ps | pfd_dead_zone, pfd_static_offset, pfd_reset_sweep |
| `pfd_reset` | 11, at -10, 0 and +10 ps on taps 0, 4 and 8 and at -50 and +50 ps on tap 4 | reset_errors, pump_sign, pfd_gain_ua, the charges at -50 and +50 ps | pfd_reset, pump_polarity |

Both testbenches apply the same reset checks to each of their runs, so no
case of the former reset test is lost. The short testbench takes its static
offset from the three points of each tap, as the long one does to place its
six fine points. The two runs at -50 and +50 ps served only the pump sign
and the gain, so they moved to the short testbench, and the long one runs 27
points in place of 29. Its figures are those of the whole testbench before,
to the last printed digit, at tt, ss and ff, and the short testbench gives
the former pump_sign, pfd_gain_ua and charges at -50 and +50 ps to the last
digit as well.

With the planted fault the short testbench counts 22 reset errors at every
corner, a pump switch on while rst is high and again at the release in each
of its 11 runs. On the design it counts none and reads a pump sign of 1.
The following table gives these runs (schematic).

| corner | reset_errors, design | pump_sign, design | reset_errors, planted fault | runs |
| --- | --- | --- | --- | --- |
| tt | 0 | 1 | 22 | `ci-pfdreset-tt`, `ci-pfdreset-fault-tt` |
| ss | 0 | 1 | 22 | `ci-pfdreset-ss`, `ci-pfdreset-fault-ss` |
| ff | 0 | 1 | 22 | `ci-pfdreset-ff`, `ci-pfdreset-fault-ff` |

No remaining run of the long testbench can go, because each of its 27
points enters the static offset or the dead zone. A 20 ps step ceiling in
place of 10 ps took 7.6% off its CPU time at tt, but moved the static
offset by 0.005 ps, the dead zone by 0.013 ps and the charge at -10 ps by
0.6 aC (runs `ci-pfd-step20-tt` and `ci-pfd-after2-tt`, side by side), so
the testbench keeps 10 ps. A run of 16 ns takes about 5,300 time points. Of
these about 2,500 lie in the 0.5 ns after the four reference edges, where
the reset pulse sets the step, and a fifth lie in the quiet parts of the
periods, held to the ceiling (scratch transient of the testbench at tt, tap
4, -1.5 ps).

### Divider testbench

The divider testbench now prints the CPU time of each run's transient beside
the run's own. The following table gives them at tt (run `ci-divprof-tt`,
the testbench of commit e8ef808 with the transient's time printed).

| run | time points | CPU (s) |
| --- | --- | --- |
| written waveforms, runs 1 to 8 | none | 0.9 in all |
| release run at 7.5 GHz, run 9 | 41,054 | 333.1, of which the transient 332.8 |
| switching run on the ring, run 10 | 619 to size it, then 19,444 | 202.0, of which 6.0 to size it |

The checks on the waveforms take under half a second a run. The release
run's step stays at its ceiling of 50 steps an input period, with one
rejected time point in 41,055 and 3.6 Newton iterations a point, and the
evaluation of the devices takes 326 s of its 356 s of analysis (run
`ci-divprof2-tt`, the same with ngspice's counts printed). Its length
follows from the checks, a release and one checked period at each of the 14
moduli, and step ceilings above 2.7 ps stopped the pulse runs (failure
notes, Divider runs stopped at steps above 2.7 ps, and Release run stopped
at ff with 40 steps an input period). The only work done twice was the
sizing of the ring run, which ran 1.2 ns on its own and then again as the
start of the run. The ring run now halts at 1.2 ns, takes its size there
and resumes. The following table compares the testbench before and after,
run side by side at each corner with both wire loads, as CI runs it
(schematic). Each run folder holds both wire loads.

| corner | cwire (fF) | ring run before (s) | ring run after (s) | testbench before (s) | testbench after (s) | runs |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.15 | 213.6 | 211.2 | 584.9 | 584.8 | `ci-div-before-tt`, `ci-div-after-tt` |
| tt | 0.30 | 210.9 | 204.0 | 575.5 | 571.2 | as above |
| ss | 0.15 | 257.1 | 249.0 | 625.2 | 612.3 | `ci-div-before-ss`, `ci-div-after-ss` |
| ss | 0.30 | 250.3 | 241.6 | 603.2 | 585.0 | as above |
| ff | 0.15 | 218.9 | 208.6 | 621.0 | 611.1 | `ci-div-before-ff`, `ci-div-after-ff` |
| ff | 0.30 | 214.6 | 200.6 | 605.5 | 590.5 | as above |

Every figure is unchanged in all six runs. With 0.15 fF the testbench reads
errors 0, ftop_ghz 11.0607, 8.48688 and 13.8038, release_err_periods
0.64805, 0.55945 and 0.7993, and release_spread_periods 0.9177, 0.920975
and 0.92905 at tt, ss and ff. The cut is 60 s over the six runs, under 2%
of the testbench and near the spread of the host.

### Cost a corner and the CI

The following table gives the CPU time of each changed testbench, before and
after, from runs made side by side on the same host (schematic). The short
testbench has no run before, and its runs with the planted fault stand
beside those of the design.

| testbench | corner | before (s) | after (s) | runs |
| --- | --- | --- | --- | --- |
| `pfd` | tt | 467.3 | 432.8 | `ci-pfd-before-tt`, `ci-pfd-after-tt` |
| `pfd` | ss | 389.3 | 356.1 | `ci-pfd-before-ss`, `ci-pfd-after-ss` |
| `pfd` | ff | 549.2 | 505.5 | `ci-pfd-before-ff`, `ci-pfd-after-ff` |
| `pfd_reset` | tt | | 186.1, 202.3 with the fault | `ci-pfdreset-tt`, `ci-pfdreset-fault-tt` |
| `pfd_reset` | ss | | 150.7, 157.5 with the fault | `ci-pfdreset-ss`, `ci-pfdreset-fault-ss` |
| `pfd_reset` | ff | | 214.1, 225.2 with the fault | `ci-pfdreset-ff`, `ci-pfdreset-fault-ff` |
| `div`, 0.15 fF | tt, ss, ff | 584.9, 625.2, 621.0 | 584.8, 612.3, 611.1 | `ci-div-before-*`, `ci-div-after-*` |
| `div`, 0.30 fF | tt, ss, ff | 575.5, 603.2, 605.5 | 571.2, 585.0, 590.5 | as above |

The planted fault on the reset now costs about 0.4 of its former CPU time at
each corner, 585 s against 1405 s over the three. In the clean-clone CI of
commit 2aa00e6 it ran from 01:03:08 to 01:19:30, and the fault on the pump
trim, which reruns the model testbench, ended at 01:09:28. The faults should
then take about 390 s in place of 982 s, with the two faults ending close
together. The rows gain the short testbench's three runs, about 550 s of
CPU, and lose about 110 s in the long testbench and 60 s in the divider
runs. Over the whole CI that is about 440 s less CPU time and about 10
minutes less wall time in the faults. In that CI the detector, pump and
modulator runs ended the rows, a minute after the fractional run, so the
short testbench's runs may lengthen the rows by a few minutes, depending on
where they fall in the order. A CI run of about 40 to 45 minutes is
expected, still over the 30 minutes that CI aims at. The landing CI run
gives the figure itself.

The landing CI of commit b63c0aa, with the top-frequency testbench, the
detector's reset testbench and the centred pump reference cascode, took
6547 s and ended with SIGNOFF FAIL, because the model testbench at tt
timed out after 15 minutes (failure note, Model testbench timed out in a
loaded sign-off run). An interrupted clean-clone run of the same commit on
this host printed the CPU time of the runs that had ended, which the
following table gives. Loaded, a testbench took 1.3 to 3.6 times its CPU
time on an idle host.

| testbench | runs ended | CPU a run, loaded (s) | CPU a run, idle (s) |
| --- | --- | --- | --- |
| `div` | 4 of 6 | 1379 to 1506 | 571 to 612 (`ci-div-after-*`) |
| `ring` | 6 | 469 to 582 | not run alone |
| `pump` | 3 | 911 to 983 | not run alone |
| `pfd` | 1 of 3 | 1284 at ss | 356 to 506 (`ci-pfd-after-*`) |
| `pfd_reset` | 3 | 521 to 753 | 151 to 214 (`ci-pfdreset-*`) |
| `div_top` | 2 of 3 | 427 to 535 | not run alone |
| `mash_cosim` | 2 of 3 | 484 to 531 | not run alone |
| `buf` | 3 | 344 to 462 | not run alone |
| `model` | 2 of 3 | 784 to 894 | 250 to 290 (`k1-model-*`) |
| `logic` | 1 | 161 | 97 to 127 (clean-clone runs of commits b1ae73a and 32450a0) |

The loop and fractional runs had not ended when that run was interrupted,
and the table holds only the runs that had. The sign-off configuration now
doubles every time-out, so that the model run keeps its figures, and the
whole run stays over the 30 minutes that CI aims at, as listed in the open
items.
