# Wire loads

## 1 Purpose

Every local net of the schematic carries 0.15 fF, and the doubled-load rows
set 0.30 fF. Against the ring's large stages that moves nothing, so this
record adds the estimated layout load of the nets that matter and sweeps it
from a tenth of the estimate to several times it. The estimate comes from
the netlists (document "Area and wire-load estimate", section 3). The sweep
finds the load at which the ring's range, the first divider cell and the
loop model's margins run out. A loop run at tt with every local net
doubled closes the record.

## 2 Estimate

The estimate of each net that the sweep varies is listed in the following
table. The local part is the gate's fringe to the contacts, which the
transistor models leave out and the kit's extracted cells hold.

| net | routed (fF) | local (fF) | estimate (fF) | parameter |
| --- | --- | --- | --- | --- |
| each ring node | 25.21 | 255.14 | 280.35 | `wire_ring` |
| ring output to the buffer and the first divider cell | 1.94 | 0.70 | 2.64 | `wire_out` |
| first divider cell output, worse of the two | 1.85 | 3.47 | 5.32 | `wire_cml` |
| pump output, filter and ring control | 27.93 | 39.00 | 66.93 | `wire_vctrl` |

Each ring node touches 7927 gate fins, 5999 of them in its bank, so its
fringe is most of its estimate. The estimate also puts 0.4 to 0.6 fF on a
local net of the divider's TSPC cells, its register and the detector, three
to four times the schematic's 0.15 fF.

## 3 Method

Each parameter is a capacitor to ground added on top of the wire load that
the schematic already has, zero unless a run sets it. The ring and divider
testbenches hold the capacitors in a section of their own, and the model
testbench adds them to its ring runs and adds `wire_vctrl` to the filter's
C2. The ring nodes are reached by their hierarchical names, such as
`xvco.ring1`. A scratch deck checked that ngspice joins a top-level
capacitor to such an inner node. With 1 pF added to the inner node of a
subcircuit of 1 kohm and 1 pF, the time constant moved from 1.000 to
2.000 ns. With every parameter at zero, the ring testbench at tt read the
committed figures to the last digit (run w8-ring-tt-zero against
j1-ring-tt), and the model testbench writes no capacitor at all.

`make wire-sweep` runs each point once with `signoff sim`, with cwire held at
0.15 fF, and prints every run's figures. A point adds the same multiple of
the estimate to every net that its testbench loads. The corner is the one
where the margin is least, ss for the ring's top, the divider and the
model's relock, and ff for the ring's bottom. The divider points load its
input and the first cell's outputs alone, so that the ring's own slowing
does not hide the cell's margin. Each run prints its CPU time.

## 4 Ring

The ring testbench's figures at each point are listed in the following
table. The nominal rows are the committed runs, which also give the doubled
load. Every figure is from the schematic.

| corner | multiple | ring node load (fF) | fmin (GHz) | fmax (GHz) | least overlap (%) | CPU (s) | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss | 0 | 0 | 2.820 | 8.490 | 62.60 | 135 | j1-ring-ss |
| ss | 0, cwire doubled | 0 | 2.820 | 8.487 | 62.66 | 137 | j1-ring-ss |
| ss | 0.1 | 28.0 | 2.753 | 7.962 | 73.75 | 128 | wire-ring-ss-0.1 |
| ss | 0.2 | 56.1 | 2.690 | 7.497 | 84.69 | 122 | wire-ring-ss-0.2 |
| ss | 0.5 | 140.2 | 2.516 | 6.379 | 117.66 | 126 | wire-ring-ss-0.5 |
| ss | 1 | 280.4 | 2.271 | 5.108 | 172.56 | 118 | wire-ring-ss-1 |
| ff | 0 | 0 | 3.873 | 13.831 | 77.49 | 184 | j1-ring-ff |
| ff | 1 | 280.4 | 3.367 | 9.398 | 163.34 | 140 | wire-ring-ff-1 |

The period at the top grows by 0.078 ns for each tenth of the estimate, in
proportion to the load, so range_high runs out at 0.199 of the estimate,
about 56 fF on each ring node. The routed wire alone is 0.09 of the
estimate and leaves the top near 8.0 GHz. The failure note "Ring top falls
under 7.5 GHz at a fifth of the estimated layout load" gives the cause and
the candidate fix. The load lowers the bottom and widens the overlap, so
range_low and band_overlap only gain, and ff keeps 3.37 GHz at the whole
estimate. Run wire-ring-ss-1 also ran with cwire doubled, and read 2.271,
5.109 and 172.43.

## 5 First divider cell

The divider testbench's figures at each point are listed in the following
table. The delay is the divider delay of the release run at 7.5 GHz. ftop
is the ring's top with its output loaded, at which the switching run
divides. Every figure is from the schematic at ss, with the committed
testbench and its load section.

| multiple | ring output (fF) | cell outputs (fF) | errors | ftop (GHz) | release (input periods) | delay (ps) | CPU (s) | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0 | 8.487 | 0.559 | 109 to 111 | 468 | divbias-div-ss |
| 0, cwire doubled | 0 | 0 | 0 | 8.484 | 0.551 | 124 to 126 | 441 | divbias-div-ss |
| 1 | 2.64 | 5.32 | 0 | 8.487 | 0.705 | 133 to 135 | 554 | wire-div-ss-1 |
| 1.5 | 3.96 | 7.98 | 0 | 8.488 | 0.739 | 147 to 148 | 540 | wire-div-ss-1.5 |
| 2 | 5.28 | 10.65 | 58 | 8.488 | 0.799 | 166 to 169 | 548 | wire-div-ss-2 |
| 4 | 10.56 | 21.29 | 99 | 8.488 | none | none | 513 | wire-div-ss-4 |

At twice the estimate the release run at 7.5 GHz still divided every period
right, but on the ring at 8.49 GHz every one of the 31 periods counted about
half its modulus, so the first cell lost input edges. At four times the
estimate the divider gave no output edge at 7.5 GHz either. The first
cell's margin at the ring's top therefore runs out between 1.5 and 2 times
the estimate, and at 7.5 GHz between 2 and 4 times. The divider delay rose
from 110 ps to 134, 147 and 167 ps. Doubling cwire on every net of the
divider alone raised it to 125 ps in the committed run.

## 6 Loop model

The model testbench's figures are listed in the following table. The model
takes the ring's law from its own ring runs, so the ring loads reach the
bandwidth, the phase margin and the relock. Every figure is from the model.

| loads | multiple | ring node (fF) | vctrl (fF) | bw_min (MHz) | bw_max (MHz) | phase margin (deg) | relock (us) | cold lock (us) | CPU (s) | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | 0 | 0 | 0 | 3.538 | 4.086 | 58.45 | 1.172 | 5.136 | 250 | k1-model-ss |
| cwire doubled | 0 | 0 | 0 | 3.517 | 4.094 | 58.43 | 1.180 | 5.128 | 248 | w8-model-ss-wire2x |
| all four | 0.1 | 28.0 | 6.7 | 3.562 | 4.101 | 58.37 | 1.168 | 5.136 | 239 | wire-model-ss-0.1 |
| all four | 0.2 | 56.1 | 13.4 | 3.332 | 4.106 | 58.31 | 1.172 | 5.136 | 242 | wire-model-ss-0.2 |
| all four | 0.25 | 70.1 | 16.7 | none | none | none | none | none | 98 of ngspice before the stop | wire-model-ss-0.25 |
| vctrl alone | 4 | 0 | 267.7 | 3.530 | 4.058 | 56.91 | 1.172 | 5.136 | 259 | wire-vctrl-ss-4 |

The ring loads move the lock figures little until the range runs out. At
0.2 of the estimate the ring reaches 7.5 GHz only at the top tap of band 0
(7.504 GHz in the model testbench's ring run), and the least bandwidth
falls to 3.33 MHz at channel 30 in that band. At 0.25 the top of band 0 is
7.291 GHz, channel 30 lies outside every band's window, and the testbench
stops without figures. The lock margins therefore run out with range_high,
between 0.2 and 0.25 of the estimate. Four times the estimate on vctrl,
268 fF on the filter's 2.70 pF C2 at ss, costs 1.5 degrees of phase margin
and moves nothing else.

## 7 Loop at tt with doubled wire loads

The loop testbench ran once at tt with every local net at 0.30 fF (run
w8-loop-tt-wire2x). Its figures against the nominal run are listed in the
following table. Every figure is from the schematic, and the limits are
those of the rows.

| figure | limit | nominal, k1-loop-tt | doubled, w8-loop-tt-wire2x |
| --- | --- | --- | --- |
| lock error of the settling run (ppm) | at most 10 | 0.194 | 0.008 |
| wrong divider periods of the all-transistor run | 0 | 0 of 20 | 0 of 20 |
| first compared phase error (ps) | at most 30 | 0.162 | 0.185 |
| largest phase error in lock (ps) | at most 30 | 7.58 | 7.85 |
| reference spur from the vctrl ripple (dBc) | at most -35 | -93.88 | -91.84 |
| reference spur from the ring edges (dBc) | at most -35 | -93.89 | -86.50 |
| spur cross-check (dB) | at most 3 | 0.01 | 5.33, missed |
| model agreement (%) | at most 20 | 15.91 | 23.64, missed |
| power at 7.5 GHz (mW) | at most 20 | 8.391 | 8.402 |
| stand-in period spread (ps) | at most 0.1 | 0.0152 | 0.0128 |
| stand-in offset read back (ppm) | at most 1 | 0.0068 | 0.0132 |
| detector reset pulse at zero offset (ps) | | 57.16 | 73.53 |
| divider delay at 7.5 GHz, N = 19 (ps) | | 87.12 | 98.00 |
| band 6 at tap 4 (GHz) | | 7.5105 | 7.5090 |
| CPU (s) | | 1695.7 | 1331.2 |

The ring moved by 0.02%, while the detector's reset pulse grew by 16 ps and
the divider delay by 11 ps. Two rows missed their limits, the spur
cross-check and the model agreement, although the rows are judged at
0.15 fF and neither spur comes within 50 dB of its limit. The failure notes
"Model agreement missed with doubled wire loads" and "Spur cross-check
missed with doubled wire loads" give what is known.

## 8 Datasheet text

The following text is a draft of the datasheet's section on wire loads.

### 6 Wire loads

Every local net of the schematic carries 0.15 fF, and the rows also run
with 0.30 fF. On top of that, the estimated layout load of the nets that
matter was added in steps (document "Area and wire-load estimate"). The
estimate puts 280 fF on each ring node, 2.6 fF on the ring output, 5.3 fF
on each output of the first divider cell and 67 fF on vctrl. Most of the
ring node's estimate is the gate's fringe to the contacts, which the
transistor models leave out.

Each margin at the nominal and the doubled wire load, and the added load at
which it runs out, are listed in the following table. Every figure comes
from the schematic, except bandwidth, phase margin and relock, which come
from the model.

| margin | limit | corner | nominal | cwire doubled | runs out at | runs |
| --- | --- | --- | --- | --- | --- | --- |
| ring top (range_high) | at least 7.5 GHz | ss | 8.490 GHz | 8.487 GHz | 0.20 of the estimate, 56 fF on each ring node | j1-ring-ss, wire-ring-ss-0.1, -0.2, -0.5, -1 |
| ring bottom (range_low) | at most 5.0 GHz | ff | 3.873 GHz | 3.873 GHz | not reached, 3.367 GHz at the whole estimate | j1-ring-ff, wire-ring-ff-1 |
| band overlap | at least 20% | ss | 62.60% | 62.66% | not reached, 172.6% at the whole estimate | j1-ring-ss, wire-ring-ss-1 |
| first divider cell at the ring's top | 0 wrong periods | ss | 0 at 8.487 GHz | 0 at 8.484 GHz | 1.5 to 2 times the estimate, 4.0 to 5.3 fF on the ring output and 8.0 to 10.6 fF on each cell output | divbias-div-ss, wire-div-ss-1, -1.5, -2 |
| first divider cell at 7.5 GHz | 0 wrong periods | ss | 0 | 0 | 2 to 4 times the estimate | divbias-div-ss, wire-div-ss-2, -4 |
| divider release | at most 1 input period | ss | 0.559 | 0.551 | not reached, 0.799 at twice the estimate | divbias-div-ss, wire-div-ss-2 |
| least bandwidth | at least 3 MHz | ss | 3.538 MHz | 3.517 MHz | 0.20 to 0.25 of the estimate, where channel 30 leaves the range, 3.332 MHz at 0.20 | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.2, -0.25 |
| phase margin | at least 50 degrees | ss | 58.45 degrees | 58.43 degrees | as the least bandwidth, 56.91 degrees with four times the estimate on vctrl | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.25, wire-vctrl-ss-4 |
| relock | at most 1.5 us | ss | 1.172 us | 1.180 us | as the least bandwidth, 1.172 us at 0.20 | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.2, -0.25 |
| model agreement | at most 20% | tt | 15.91% | 23.64%, missed | not swept | k1-loop-tt, w8-loop-tt-wire2x |
| spur cross-check | at most 3 dB | tt | 0.01 dB | 5.33 dB, missed | not swept | k1-loop-tt, w8-loop-tt-wire2x |
| reference spur from the ring's edges | at most -35 dBc | tt | -93.89 dBc | -86.50 dBc | not swept | k1-loop-tt, w8-loop-tt-wire2x |

The ring's top is the first margin to go. It runs out at a fifth of the
estimate, while the routed wire alone is 0.09 of it, so the ring needs its
layout extracted before the range can be stated. The first divider cell
holds 1.5 times its estimate at the ring's top. The loop model's margins
hold until the range runs out. With every local net doubled, the loop at tt
still locks with every divider period right, but its model agreement and
its spur cross-check miss their limits.

## 9 Not run

The sweep loads only the nets in section 2. The internal nodes of the CML
cell and of the small logic carry the same kind of fringe and were left at
0.15 fF, as were the stage footers. The divider was swept at ss alone, and
the loop testbench with the estimated loads was not run. The divider
testbench was not run with its parameters at zero. The ring was not
run between the points of section 4, so the point where range_high runs
out is interpolated in period, which the five ss points follow within
0.01%.
