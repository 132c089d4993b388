# Mismatch testbench

## 1 Design

The mismatch testbench (`benches/mismatch.py`, bench `mismatch` of the
sign-off configuration) gives every IP transistor instance of the bias
block, pump, detector and divider front its own threshold offset, and runs
20 fixed seeds at each of tt, ss and ff. The offset is the model's
DELVTRAND, drawn from a Gaussian of 15 mV sigma. Each device draws from a
stream keyed by the seed (base 7100) and by its flattened instance name, so
a device carries the same offset in every deck of a seed and at every
corner, and the front's devices carry the offsets that they have in the
whole divider. The bench's own drivers and loads carry none.

Before the seeds, a threshold check runs one device of each type with and
without 15 mV of DELVTRAND, and the gate voltage at 2 uA must move by
15 mV within 0.5 mV (15.00 mV for both types at every corner, runs
c4-mm-tt, -ss and -ff). Every deck reads back three of the offsets that it
set, and a run whose simulator holds another value fails.

The bench runs one simulation at a time and prints `cpu_s` from the
operating system's account of its own processes and their waited
children. It prints `div_errors` and `bias_failures` for the rows
divider_mismatch and bias_mismatch, and states the pump's up-to-down
offset and the detector's static offset after trim beside them.

## 2 Runs of a seed

Each seed runs the short decks in the following table, in this order. The
CPU time is that of one seed at tt (run c4-mm-tt, schematic).

| run | circuit | start | stimulus | CPU at tt (s) |
| --- | --- | --- | --- | --- |
| bias | bias block, pump switched to its dump nodes, first CML cell as the tail's load | from zero: supply ramp of 5 ns, en at 6 ns | tap 4, then 0 (6 ns), 1 to 8 (4 ns each) and 4 again | 1.2 to 3.7 |
| pump | bias block and pump into a held vctrl | the bias run's last state (`.ic`) | up, then down, into the seed's taps 0, 4 and 8 at the seed's trim, 4 ns each | 0.8 to 1.6 |
| detector | detector with the pump's switch gates as loads | both outputs cleared (uic) | three coincident reference and divider edges, 4 ns apart, the first left out | 0.7 to 1.0 |
| front, top | first CML cell, its converter, first TSPC cell, control cell and register bits p0 and p1, on the seed's bias block at tap 4 | held state of the nominal front with the seed's bias nodes (`.ic`) | the corner's top input frequency, 3 input periods in rst, then 6 output periods | 5.5 to 7.6 |
| front, 7.5 GHz | as above | as above | 7.5 GHz, as above | 5.5 to 8.2 |

The front divides by 4 + p0 with p1 low, and p0 runs 1 1 0 0 1 1 over the
six checked periods. While p0 is high the first cell swallows once in every
output period, so it divides by 2 and by 3 in turn, and each value of p0
holds for two periods. Today's divider has no splitter, so the first cell
takes its single-ended clock against its references as it does in the
divider. The TSPC cells and the register bits have no unique operating
point, so the bench first holds the nominal front in rst for 40 input
periods from a start with uic, and each seed's front then starts from that
state with its own bias block's node voltages. Every node is held at its
start while the operating point is found, so no device charge starts from
zero.

The corner's top input frequency is the ring's at band 0 and tap 8, loaded
by the nominal front, from one ring run a corner: 11.062 GHz at tt,
8.487 GHz at ss and 13.806 GHz at ff (runs c4-mm-tt, -ss and -ff).

A run that stops in the simulator is made again with finer settings,
and the note "Runs of the short mismatch testbench that stopped" gives the
cases. A bias run is made again with a 20 ps step ceiling, and a front run
with steps of 2 ps and 10 aF on every node, then of 1 ps. A run that still
stops fails the bench.

## 3 Checks

A front period counts as wrong when it differs from the modulus on the
pins by a quarter of an input period or more. Each period short of six,
and each of the moduli 4 and 5 that no checked period carried, counts as
an error too, so a front without output counts 8. `div_errors` is the sum
over the seeds and both frequencies.

A seed fails the bias row when it falls outside any of the four windows in
the following table, which come from what the loop needs (document
"Tile clock synthesiser: architecture", section 3). `bias_failures` counts
such seeds.

| window | figure | limit |
| --- | --- | --- |
| 1 start | pump reference, start-up device, settling and vset's swing, from zero at tap 4 | reference above a tenth of VDD/(2R), start-up device below VDD/2, the two halves of 12 to 18 ns within 0.2%, vset within 1 mV peak to peak of its own trend over the last 1.5 ns of every tap |
| 2 loop gain | pump reference over each counted half span (taps 0 to 4 and 4 to 8), both against the nominal run, times the bandwidth after trim without offsets | least and greatest bandwidth inside 3 to 5 MHz |
| 3 preset | each tap against the line through taps 0, 4 and 8, which the Kv counts see | within half a tap (12.25 mV at tt, 11.64 mV at ss, 12.86 mV at ff) |
| 4 compliance | up and down current at the seed's taps 0 and 8 against its tap 4 | within 2% |

The bandwidth without offsets is the model's least and greatest after trim
(runs k1-model-tt, -ss and -ff, model): 3.469 to 4.074 MHz at tt, 3.538 to
4.086 MHz at ss and 3.900 to 4.184 MHz at ff. The bench scales it by the
loop gain, although the closed-loop bandwidth moves more slowly than the
gain, so window 2 overstates a seed's move. The trim of a seed is the code
that its counted span from tap 0 to tap 8 gives, 8 without offsets.

The pump offset is up against down current into the seed's tap 4 at that
trim, in percent of their mean. The static offset is the divider edge's
offset at which the detector's pulse widths and these currents give no net
charge, and it leaves out the switches' own charge. Neither is judged by a
row of this bench.

## 4 Divider at tt beside the full sweep

The whole divider over every modulus from 19 to 32 at 7.5 GHz, on the
same seeds and offsets, divided wrongly at seeds 2, 3, 7, 8, 9, 12 and 14,
183 errors in all (run mm-mismatch-tt, schematic). The short bench finds
wrong divisions at exactly these seeds and no other (run c4-mm-tt,
schematic), as the following table gives. The full sweep recorded each
failing seed's fault and its total, not each seed's count. By its rule a
seed without output counts 29 (14 moduli unseen and 15 periods short), so
seeds 2 and 3 held 38 of the 183. The whole-divider sweep of today's bench
(section 8, run c4-whole-tt, schematic) counts each seed and stops after
15 periods, so seed 3 reads 15 there and the total 168, at the same seven
seeds. ncml is the seed's tail bias in the front run. The full sweep
recorded 0.34 to 0.41 V at the five seeds without output, 0.57 and 0.60 V
at seeds 2 and 3 and 0.59 V at seed 19, as the short bench reads.

| seed | ncml (V) | front at 11.06 GHz | front at 7.50 GHz | whole divider (run mm-mismatch-tt) | whole divider (run c4-whole-tt) |
| --- | --- | --- | --- | --- | --- |
| 0 | 0.507 | 0 | 0 | right | 0 |
| 1 | 0.505 | 0 | 0 | right | 0 |
| 2 | 0.570 | 0 | 3 (4 for 5) | every odd modulus one short | 8 |
| 3 | 0.599 | 0 | 6 (2 for 4 and 5) | about half of every modulus, then 13 | 15 |
| 4 | 0.533 | 0 | 0 | right | 0 |
| 5 | 0.462 | 0 | 0 | right | 0 |
| 6 | 0.493 | 0 | 0 | right | 0 |
| 7 | 0.403 | 8 (no output) | 8 (no output) | no output | 29 |
| 8 | 0.404 | 8 (no output) | 8 (no output) | no output | 29 |
| 9 | 0.338 | 8 (no output) | 8 (no output) | no output | 29 |
| 10 | 0.503 | 0 | 0 | right | 0 |
| 11 | 0.473 | 0 | 0 | right | 0 |
| 12 | 0.341 | 8 (no output) | 8 (no output) | no output | 29 |
| 13 | 0.473 | 0 | 0 | right | 0 |
| 14 | 0.414 | 8 (no output) | 8 (no output) | no output | 29 |
| 15 | 0.467 | 0 | 0 | right | 0 |
| 16 | 0.502 | 0 | 0 | right | 0 |
| 17 | 0.464 | 0 | 0 | right | 0 |
| 18 | 0.453 | 0 | 0 | right | 0 |
| 19 | 0.591 | 0 | 0 | right | 0 |
| all | | 40 | 49 | 183 | 168 |

Seeds 2 and 3 fail only at 7.5 GHz, which is why the front runs at both
frequencies. At seed 2 the first cell never divides by three, as in the
full sweep. At the five seeds without output the clock latch's half swing
fell to 30 to 153 mV against 241 and 247 mV without offsets, and at seed 3
the x master latch's to 220 mV against 282 mV at 7.5 GHz. The front shows
a failure at every seed where the full sweep failed, so no deck was grown
to the later cells.

## 5 Bias windows at tt

The following table gives each seed's figures at tt (run c4-mm-tt,
schematic). The pump reference reads 14.985 uA without offsets. Loop gain
is against the nominal run on the half spans 0 to 4 and 4 to 8, and the
tap error is the worst against the counted line.

| seed | pump reference | half spans | loop gain | bandwidth (MHz) | tap error (mV) | compliance (%) | trim | pump offset (%) | static offset (ps) | bias |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | +7.7% | +18.5%, +3.5% | −9.1%, +4.1% | 3.15 to 4.24 | +3.0 (tap 6) | 0.71 | 5 | +11.04 | −5.4 | passes |
| 1 | −60.7% | −6.6%, −6.3% | −58.0%, −58.1% | 1.45 to 1.71 | −2.3 (tap 7) | 0.84 | 10 | −41.78 | +30.6 | fails: bandwidth |
| 2 | −28.9% | −3.8%, −42.5% | −26.1%, +23.7% | 2.56 to 5.04 | +7.4 (tap 2) | 1.17 | 15 | −95.99 | +101.2 | fails: bandwidth |
| 3 | −17.5% | +22.2%, +25.7% | −32.5%, −34.4% | 2.28 to 2.75 | −1.2 (tap 6) | 0.93 | 2 | −91.56 | +90.7 | fails: bandwidth |
| 4 | +41.8% | −1.0%, −6.6% | +43.3%, +51.8% | 4.97 to 6.18 | −0.9 (tap 7) | 0.80 | 9 | +66.56 | −56.2 | fails: bandwidth |
| 5 | +4.7% | +1.9%, +11.4% | +2.8%, −6.0% | 3.26 to 4.19 | +5.2 (tap 3) | 1.14 | 6 | +41.68 | −30.9 | fails: vset swings 157.0 mV |
| 6 | +26.3% | −45.1%, −34.7% | +130.0%, +93.4% | 6.71 to 9.37 | −2.6 (tap 6) | 0.33 | 15 | −40.56 | +25.7 | fails: bandwidth |
| 7 | −10.7% | −6.8%, −10.2% | −4.2%, −0.6% | 3.32 to 4.05 | +0.5 (tap 2) | 0.87 | 11 | −60.44 | +49.8 | passes |
| 8 | +174.6% | +60.7%, −57.4% | +70.9%, +544.4% | 5.93 to 26.25 | −82.8 (tap 1) | 0.64 | 7 | +72.15 | −60.3 | fails: vset swings 28.5 mV, bandwidth, tap 1 |
| 9 | −1.9% | −13.0%, −52.8% | +12.8%, +107.7% | 3.91 to 8.46 | +2.8 (tap 3) | 0.40 | 15 | −78.32 | +68.0 | fails: bandwidth |
| 10 | +1.7% | −15.2%, −34.3% | +19.9%, +54.8% | 4.16 to 6.31 | +3.0 (tap 2) | 0.61 | 15 | −17.88 | +13.8 | fails: bandwidth |
| 11 | +1.7% | −18.0%, −25.2% | +24.0%, +36.0% | 4.30 to 5.54 | +1.8 (tap 2) | 0.91 | 15 | −9.24 | +6.7 | fails: bandwidth |
| 12 | +49.0% | −32.6%, +9.9% | +121.0%, +35.6% | 4.70 to 9.00 | −9.7 (tap 2) | 0.66 | 12 | +12.06 | −6.5 | fails: start-up device on, vset swings 53.8 mV, bandwidth |
| 13 | −10.0% | −3.7%, −36.1% | −6.6%, +40.9% | 3.24 to 5.74 | +3.0 (tap 5) | 0.70 | 15 | −36.76 | +25.7 | fails: bandwidth |
| 14 | +54.1% | +1.5%, +8.7% | +51.9%, +41.7% | 4.92 to 6.19 | +8.7 (tap 1) | 0.80 | 6 | −19.03 | +14.8 | fails: vset swings 132.4 mV, bandwidth |
| 15 | −42.0% | +14.2%, +4.5% | −49.2%, −44.6% | 1.76 to 2.26 | +3.6 (tap 7) | 0.40 | 5 | −10.80 | +5.1 | fails: vset swings 171.8 mV, bandwidth |
| 16 | +37.4% | −3.4%, +10.8% | +42.2%, +24.0% | 4.30 to 5.79 | −1.9 (tap 2) | 0.79 | 7 | +24.71 | −16.7 | fails: bandwidth |
| 17 | −25.9% | +23.2%, −15.9% | −39.8%, −11.8% | 2.09 to 3.59 | −21.3 (tap 3) | 0.85 | 7 | +82.50 | −75.1 | fails: vset swings 175.0 mV, bandwidth, tap 3 |
| 18 | +29.5% | −4.4%, −6.4% | +35.5%, +38.3% | 4.70 to 5.64 | +1.3 (tap 2) | 0.64 | 10 | −15.09 | +9.6 | fails: bandwidth |
| 19 | −42.0% | −12.4%, −6.3% | −33.8%, −38.1% | 2.15 to 2.70 | −0.6 (tap 2) | 0.77 | 11 | +28.50 | −20.4 | fails: bandwidth |

18 seeds fail at tt, 17 of them on the loop gain. The full sweep failed
17 seeds by its former window, which held the pump reference between −13%
and +19% of nominal, the reference over the counted span in the same
window, and the middle tap within half a tap step (run mm-mismatch-tt).
It recorded the count, not each seed's verdict. The note "Bias windows
missed under threshold offsets" gives the causes.

## 6 Every corner

The following table gives the bench's figures at each corner (runs
c4-mm-tt, -ss and -ff, schematic). Worst is the value of largest
magnitude, and sigma is over the 20 seeds.

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| top input frequency (GHz) | 11.062 | 8.487 | 13.806 |
| div_errors at the top frequency | 40 | 36 | 56 |
| div_errors at 7.5 GHz | 49 | 47 | 62 |
| div_errors | 89 | 83 | 118 |
| seeds with wrong divisions | 2, 3, 7, 8, 9, 12, 14 | 2, 3, 5, 7, 9, 12, 14, 18 | 3, 5, 7, 8, 9, 12, 14, 18 |
| bias_failures | 18 | 16 | 18 |
| seeds that pass the bias windows | 0, 7 | 0, 5, 7, 13 | 0, 7 |
| pump offset, worst and sigma (%) | −95.99, 52.07 | −75.11, 39.55 | −116.41, 63.29 |
| static offset, worst and sigma (ps) | 101.16, 46.52 | 89.44, 42.18 | 112.93, 49.57 |
| sample sigma of the offsets drawn (mV) | 14.65 | 14.65 | 14.65 |
| cpu_s | 388.9 | 369.9 | 399.6 |

At ss seeds 5 and 18 divide by 4 for 5 at both frequencies and at 7.5 GHz
alone, and seed 14 gives no output at 7.5 GHz alone, while seed 8 divides
right (section 8). At ff seed 2 divides right, and seeds 5 and 18 give no
output. At ff six front runs at 7.5 GHz (the nominal run and seeds 1, 3,
11, 13 and 16) and three bias runs (seeds 3, 4 and 19) were made again
with the finer settings, and each then ran.

## 7 CPU time

The bench's share in the sign-off run is 800 s of CPU a corner (document
"Tile clock synthesiser: architecture", section 7). It used 388.9 s at
tt, 369.9 s at ss and 399.6 s at ff, one simulation at a time (runs
c4-mm-tt, -ss and -ff, each beside other runs). At tt the runs before the
seeds (threshold check, nominal bias, pump and detector, the ring, the
front's held state and the two nominal fronts) took 30.5 s, and a seed
15.4 to 21.3 s, of which the two front runs took about three quarters. The
whole-divider bench that it replaces took 13,430 s of CPU at tt, 10,514 s
of it in the divider runs (run dm-a1-tt20, trial copy), and its sweep of
today's bench takes about 3,000 s a corner (section 8).

## 8 Whole-divider sweep

`make mismatch-whole` runs the same bench with `--whole` at tt, ss and ff
into `build/mm-whole-CORNER`, each corner one simulation at a time, so
`make -j3` runs the three side by side. It makes the bias, pump and
detector runs as above, and then runs each seed's whole divider at 7.5 GHz
over the moduli 19 to 32 with a sequencer that sets ext and p[4:0] from
the modulus word. The divider starts with uic from the seed's bias state
and is released at 1.5 ns. A seed counts 15 periods, and `div_errors`
adds the wrong, unseen and missing ones. The sweep is not part of the
sign-off run.

The sweep's configuration was run at each corner into runs c4-whole-tt,
-ss and -ff (schematic), three corners side by side, with the results in
the following table.

| corner | div_errors | seeds with wrong divisions | divider runs' CPU (s) | cpu_s |
| --- | --- | --- | --- | --- |
| tt | 168 | 2, 3, 7, 8, 9, 12, 14 | 113 to 184 a seed | 2981.5 |
| ss | 157 | 2, 3, 5, 7, 8, 9, 12, 14, 18 | 112 to 189 a seed | 2941.1 |
| ff | 218 | 3, 5, 7, 8, 9, 12, 14, 18 | 107 to 201 a seed | 3093.4 |

At tt and ff the sweep and the short bench fail at the same seeds. At ss
the sweep adds seed 8, whose 14 checked periods were all right. Its first
output edge came 23.3 input periods after the release, against 19.2 at
seed 0, so its last period ended past the stop and counted as missing,
together with the modulus 26 that it carried. The short bench does not
time the first edge after the release, and the divider testbench's
release row has not been run under mismatch, so it is not known whether
the late edge comes from the seed's divider or from the bias restarting
after the start with uic. An earlier sweep at ss failed 9 seeds with 172
errors (run mm-mismatch-ss).

The bias figures of the sweep equal those of the short bench at each
corner, since the bias, pump and detector runs are the same decks. The
sample sigma of the offsets drawn reads 14.78 mV there, over the whole
divider's devices in place of the front's.
