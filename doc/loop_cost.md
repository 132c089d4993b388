# Loop testbench CPU time

## 1 Settling run

The settling run of the loop testbench simulates 516 reference cycles (16 with
preset high, then 500). Its cost per reference cycle, before and after the
phase-domain stand-in, is listed in the following table. Both figures are
ngspice analysis CPU time at the typical corner, divided by the reference
cycles simulated.

| settling run | ring and divider | step ceiling | CPU per reference cycle (s) | run |
| --- | --- | --- | --- | --- |
| before | 7.5 GHz ring stand-in (`vco_behav`), counter divider stand-in (`mmd_behav`) and the transistor buffer | 2.5 ps | 9.24 | `loop-before-tt`, 20 cycles |
| after | phase-domain stand-in (`vco_mmd_behav`), no buffer | 20 ps | 1.29 | `loop-tt`, 516 cycles |

The earlier run was repeated for this note with `--whole --behavioural
vco,mmd --band 7 --tap 4 --cycles 20`, with the testbench as it then stood.
It took 184.9 s for 20 cycles, with a nearly even 1720 time points in every
cycle. The bias, filter, PFD and pump were transistors in both runs. The
stand-in ring runs at 7.5 GHz, so the step stays at the ceiling throughout,
while the phase-domain stand-in lets the step grow between edges.

## 2 Whole loop on transistors

The lock run has every block as transistors, and its CPU time per reference
cycle is that of the whole loop. The following table gives it at each corner,
with the time that a whole-loop settling run of the same 516 cycles would
take at that rate.

| corner | CPU per reference cycle (s) | 516 cycles (min) | run |
| --- | --- | --- | --- |
| tt | 32.1 | 276 | `loop-tt` |
| ss | 29.8 | 256 | `loop-ss` |
| ff | 30.1 | 259 | `loop-ff` |

At every corner a whole-loop run would take more than eight times the 30
minutes that a run may take, so the testbench uses the two runs that the
specification, section 11, allows in place of one.

## 3 One corner of the testbench

The CPU time of each run of the testbench is listed in the following table,
in seconds.

| run | tt | ss | ff |
| --- | --- | --- | --- |
| scans (scan_0 to scan_4, scan_window) | 70.7 | 62.5 | 71.1 |
| law | 26.1 | 23.2 | 24.5 |
| divider | 142.7 | 139.7 | 148.7 |
| standin | 1.4 | 1.6 | 1.3 |
| settling | 666.7 | 679.5 | 666.2 |
| locked | 436.8 | 406.0 | 410.5 |
| total (cpu_s) | 1344.4 | 1312.5 | 1322.4 |

The figures come from the runs `loop-tt`, `loop-ss` and `loop-ff`. The
settling run took 1.29 to 1.32 s per reference cycle at the three corners.
One corner takes about 22 minutes of CPU, more than the 20 minutes aimed at,
and the settling run and the lock run together take four fifths of it. The
settling run's step ceiling of 20 ps is set by the fast corner, where 40 ps
stopped the run, and a 40 ps ceiling saved about 13% of the run's iterations
at the typical corner in a scratch run.
