# Loop testbench CPU time

## 1 Settling run

The settling run of the loop testbench simulates 516 reference cycles (16 with
preset high, then 500). Its cost per reference cycle in three forms is listed
in the following table. Each figure is ngspice analysis CPU time at the
typical corner, divided by the reference cycles simulated.

| settling run | ring and divider | step ceiling | CPU per reference cycle (s) | run |
| --- | --- | --- | --- | --- |
| first | 7.5 GHz ring stand-in (`vco_behav`), counter divider stand-in (`mmd_behav`) and the transistor buffer | 2.5 ps | 9.24 | `loop-before-tt`, 20 cycles |
| second | phase-domain stand-in (`vco_mmd_behav`) with every step limiter term, no buffer | 20 ps | 1.33 | `loopfast-base-tt`, 516 cycles |
| present | phase-domain stand-in without the count edge terms, no buffer | 50 ps | 0.95 | `loopfast-final-tt`, 516 cycles |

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

The lock run has every block as transistors, and its CPU time per reference
cycle is that of the whole loop. The following table gives it at each corner,
with the time that a whole-loop settling run of the same 516 cycles would
take at that rate.

| corner | CPU per reference cycle (s) | 516 cycles (min) | run |
| --- | --- | --- | --- |
| tt | 30.0 | 258 | `loopfast-final-tt` |
| ss | 26.2 | 226 | `loopfast-final-ss` |
| ff | 30.4 | 262 | `loopfast-final-ff` |

At every corner a whole-loop run would take more than seven times the 30
minutes that a run may take, so the testbench uses the two runs that the
specification, section 11, allows in place of one.

## 3 One corner of the testbench

The CPU time of each run of the testbench, in seconds, is listed in the
following table. The figures come from the runs `loopfast-final-tt`,
`loopfast-final-ss` and `loopfast-final-ff`, and the last column from the
testbench before the cut (run `loopfast-base-tt`).

| run | tt | ss | ff | tt before |
| --- | --- | --- | --- | --- |
| scans (scan_0 to scan_4, scan_window) | 67.1 | 68.7 | 72.3 | 71.9 |
| law | 23.6 | 20.5 | 25.3 | 29.5 |
| divider | 113.2 | 103.8 | 121.0 | 127.7 |
| standin | 0.7 | 0.7 | 0.9 | 1.3 |
| settling | 487.6 | 479.2 | 491.1 | 686.7 |
| locked | 220.9 | 193.5 | 224.5 | 478.3 |
| total (cpu_s) | 912.9 | 866.2 | 934.9 | 1395.4 |

The three corners ran at the same time, next to other simulations, with a
load of about five on eight cores. CPU time rises with the load. The lock
run before the cut took 436.8 s in an earlier run (`loop-tt`) and 478.3 s in
`loopfast-base-tt`, and the divider run in this cut took 89.6 s alone
(`loopfast-pre-div-tt`) against 113.2 s here. A corner thus takes about
15 minutes of CPU, and the fast corner comes closest to 950 s.

The stand-in was then changed to count whole ring cycles (failure note, Ring
phase from the moduli disagrees with the integrated law). Its gate and
pulse at each count edge add time points, and the settling run took 567.3,
552.3 and 579.4 s at tt, ss and ff, with 915.6, 886.4 and 942.7 s for the
whole corner (runs `exact-loop-tt`, `-ss` and `-ff`, made side by side with
the fractional testbench).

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

## 5 Length of the lock run

The lock run now ends 1 ns after the reference edge that meets its sixth
divider edge after release, in place of 2 ns. Its figures with ten and with five comparisons at the typical corner are
listed in the following table.

| figure | 10 comparisons (`loopfast-base-tt`) | 5 comparisons (`loopfast-lock5-tt`) |
| --- | --- | --- |
| counts | 30 in each of 10 periods | 30 in each of 5 periods |
| first count after release | 30 | 30 |
| first phase error (ps) | +244.2 | +244.2 |
| vctrl correction (mV) | +8.30 | +6.78 |
| power (mW) | 8.500 | 8.492 |

Five comparisons keep every figure meaningful. Each period counts the whole
divider cycle, and the divider state repeats from one period to the next, so
five periods and the first count after release show the count as well as
ten. The sign of the correction is set by the first comparison, which the
release fixes, and five cycles move vctrl by several millivolts, far beyond
its ripple. The power is averaged over whole reference cycles of a circuit
that repeats each cycle, so five cycles give it within 0.1 % of ten. The
whole-loop cost per reference cycle divides the run's CPU time by all its
cycles, which the shorter run leaves unchanged in meaning.
