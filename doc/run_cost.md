# Sign-off run CPU

## 1 CPU account

Every testbench prints `cpu_s`, its CPU time as the operating system counts
it. A plain deck reads the user and system time of its own ngspice process
from `/proc`. A command testbench runs each deck in a child ngspice process
through `benches/simulation.py`, which waits for the child and adds its user
and system time to that of the Python process. ngspice's "Total analysis
time" is not used, because it is wall time where ngspice runs with OpenMP.
Every run sets `num_threads=1`.

A command testbench runs one simulation at a time. The sign-off run gives
it one core and fills the others with other testbenches and corners, so
decks run side by side inside one testbench only raise the host's load.
Each testbench also prints the CPU time of each of its runs, as lines
beginning `cpu:`.

## 2 Cuts made for the shares

The plan gives each testbench a share of CPU time at one corner, set from
its cost an input cycle and the cycles that its rows need (document
"Tile clock synthesiser: architecture", section 7). The testbenches were brought towards their
shares by the changes below, and no figure was eased.

The pump testbench runs at a step ceiling of 10 ps in place of 2 ps. At tt
it took 100.3 s against 415.0 s on a loaded host, with every row figure the
same to the printed digit except the change of current over the window,
0.676066% against 0.675978% (runs c2-pump-10ps-tt and c2-pump-2ps-tt,
schematic). A ceiling of 20 ps gave the 2 ps figures at tt in 45.4 s but
stopped at ff (failure note, Pump runs stopped at ff with a 20 ps step
ceiling).

The detector's reset test and pump sign are 11 runs of the detector
testbench, 9 of which its offset sweep also uses, in place of a testbench
of their own. The merged testbench runs 29 transients in place of 27 and
11, and gives every figure of the two former testbenches to the last digit
at tt (runs c2-pfd-tt, c2-pfd-before-tt and c2-pfdreset-before-tt,
schematic). It took 669.3 s against 970.5 s for the two on a loaded host.

The divider testbench runs the moduli 19 to 32 as one unbroken sequence
at 7.5 GHz, after the last release, and on the ring's top, and keeps every
release check (failure note, Divider testbench over its CPU share with the
unbroken sequences).

The loop, model and fractional testbenches run their decks one after the
other. At tt the loop testbench took 1906.6 s with every row met, where
its former printout gave 3815 s of analysis time, and the model
testbench 362.1 s (runs c1-loop-tt and c1-model-tt, schematic and model).

Each circuit fault is judged on a project row of one corner, the corner
where its slip shows, and the locked rows are unchanged. The fault on the
detector's hold reads 22 reset errors at ss (run c2-pfd-fault-ss). The
fault on the pump trim reads a bandwidth of 5.3457 MHz at ff in 246.8 s
(run fault-pump-ff, model), and the fault on the master latch's tail a
top-frequency margin of -100% at ff in 15.6 s, because the cell divides
by 3 as one and two input periods in turn at 7.5 GHz (run fault-cml-ff,
schematic). Both runs are of patched copies.

The mismatch testbench runs each seed on the shortest decks that show a
failure, and the whole divider over every modulus is the make target
`mismatch-whole` (document "Mismatch testbench").

## 3 CPU time of each testbench

The following table gives each testbench's CPU time at each corner in the
clean-clone CI of commit 9eb5755 on this host, against its share at one
corner. That CI ran with an empty HOME on 8 cores with no other work on
the host. Every testbench ran inside its share at every corner.

| testbench | share (s) | tt (s) | ss (s) | ff (s) | source |
| --- | --- | --- | --- | --- | --- |
| `ring` | 300 | 174.8 | 160.3 | 191.2 | schematic |
| `ring`, wire loads doubled | 300 | 172.2 | 160.3 | 193.2 | schematic |
| `buf` | 250 | 141.1 | 114.7 | 172.3 | schematic |
| `div` | 900 | 750.1 | 760.5 | 729.2 | schematic |
| `div`, wire loads doubled | 900 | 700.4 | 666.3 | 654.8 | schematic |
| `div_top`, wire loads doubled | 300 | 171.0 | 161.9 | 160.8 | schematic |
| `pfd`, reset test included | 900 | 496.9 | 416.7 | 600.8 | schematic |
| `pump` | 100 | 81.6 | 68.8 | 68.7 | schematic |
| `mash_cosim` | 400 | 195.8 | 188.4 | 241.0 | logic in ngspice |
| `model` | 450 | 268.3 | 259.5 | 251.3 | model, parameters from the schematic |
| `loop` | 2100 | 1416.1 | 1362.9 | 1319.2 | schematic and stand-in |
| `mismatch` | 800 | 374.6 | 355.3 | 443.5 | schematic |
| `frac` (tt only) | 1950 | 1242.3 | | | schematic and stand-in |
| `logic` (once) | 100 | 34.3 | | | RTL |

The planted faults took 658.1 s together against a share of 700 s. The
following table gives each one, run on a patched copy at its row's one
corner.

| planted fault | row | corner | CPU (s) |
| --- | --- | --- | --- |
| pfd_hold_wrong_stage | pfd_reset_ss | ss | 399.4 |
| band_search_compare | logic_bench | none (RTL) | 10.3 |
| pump_trim_swap | bandwidth_max_ff | ff | 230.8 |
| cml_master_tail | divider_top_wire2x_ff | ff, wire loads doubled | 17.6 |

The fault on the master latch's tail ends early, because the first cell
already fails at 7.5 GHz, the first frequency of the testbench's scan.

## 4 Whole run

The clean-clone CI of commit 9eb5755 took 2571 s (42.9 minutes) of wall
time and ended with SIGNOFF OPEN, every failing item being on the pending
list. Its rows took 2140 s of wall time and 15,921 s of CPU, and the planted
faults 401 s of wall time and 658 s of CPU, so the sign-off run used
16,579 s of CPU against 26,000 s for the run without the flow. The whole CI,
with the package install, the netlists and the tests, used 16,689 s of user
and system time as `time` counts it.

The run is still over the 30 minutes that CI aims at. The loop testbench
at one corner, about 1,400 s, and the fractional testbench, about 1,250 s,
set the longest paths, and the flow, which is not yet in the run, has a
share of 2,000 s.

The clean-clone CI of commit d23eff0, the last of this work, was run with
the reference documents beside the clone, as the landing CI has them, so
that the lock check ran and passed. It took 2457 s (40.9 minutes) of wall
time and ended with SIGNOFF OPEN. Its rows took 2057 s of wall time and
15,490 s of CPU, and the planted faults 373 s of wall time and 616 s of
CPU, so the sign-off run used 16,107 s of CPU. Every testbench stayed
inside its share at every corner, the largest being the loop at 1471.2 s,
the fractional run at 1298.2 s, the divider at 634.3 s, the detector at
592.2 s and the mismatch testbench at 477.2 s.
