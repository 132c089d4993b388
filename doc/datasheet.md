# inura-tile datasheet

## 1 Description

inura-tile is a fractional-N ring clock synthesiser for one tile of an AI
accelerator. It produces 5.0 to 7.5 GHz from a 250 MHz reference on the
ASAP7 low-threshold FinFET models, at 0.7 V with 5% either way, from -40 to
125 C. The ring's range comes from a 5-bit MOS-capacitor bank, the control
line has a small gain, and the band codes and pump trims are stored, so a
change of frequency needs no search. The README gives the block diagram and
the table of results at the three corners.

This datasheet now holds the wire-load margins, the corner crossings, the
mismatch figures and the estimated area. The ports, the register map, the
start-up and channel-change sequences and the electrical characteristics at
every corner are not in it yet. Until they are, the README's results table
and the document "Register map" hold them.

No analog block has been drawn. Every figure below comes from the schematic
or from the loop model, and each names the run of `signoff sim` that made
it.

## 2 Wire-load margins

Every local net of the schematic carries 0.15 fF, and the rows of the ring
and the divider also run with 0.30 fF. On top of that, the estimated layout
load of the nets that matter was added in steps by `make wire-sweep`
(documents "Area and wire-load estimate" and "Wire loads"). The estimate
puts 280 fF on each ring node, 2.6 fF on the ring output, 5.3 fF on each
output of the first divider cell and 67 fF on vctrl. Most of the ring
node's estimate is the gates' fringe to the contacts, which the transistor
models leave out and the kit's extracted cells hold.

Each margin at the nominal and the doubled wire load, and the added load at
which it runs out, are listed in the following table. Every figure comes
from the schematic, except bandwidth, phase margin and relock, which come
from the model.

| margin | limit | corner | nominal | cwire doubled | runs out at | runs |
| --- | --- | --- | --- | --- | --- | --- |
| ring top (range_high) | at least 7.5 GHz | ss | 8.490 GHz | 8.487 GHz | 0.20 of the estimate, 56 fF on each ring node | j1-ring-ss, wire-ring-ss-0.1, -0.2, -0.5, -1 |
| ring bottom (range_low) | at most 5.0 GHz | ff | 3.873 GHz | 3.873 GHz | not reached, 3.367 GHz at the whole estimate | j1-ring-ff, wire-ring-ff-1 |
| band overlap | at least 20% | ss | 62.60% | 62.66% | not reached, 172.6% at the whole estimate | j1-ring-ss, wire-ring-ss-1 |
| first divider cell's top input frequency over the ring's top | at least 20% | ff | not run | 53.7% (21.2 against 13.8 GHz) | not swept | w8c-divtop-ff-w2 |
| first divider cell at the ring's top | 0 wrong periods | ss | 0 at 8.487 GHz | 0 at 8.484 GHz | 1.5 to 2 times the estimate | divbias-div-ss, wire-div-ss-1, -1.5, -2 |
| first divider cell at 7.5 GHz | 0 wrong periods | ss | 0 | 0 | 2 to 4 times the estimate | divbias-div-ss, wire-div-ss-2, -4 |
| divider release | at most 1 input period | ss | 0.559 | 0.551 | not reached, 0.799 at twice the estimate | divbias-div-ss, wire-div-ss-2 |
| least bandwidth | at least 3 MHz | ss | 3.538 MHz | 3.517 MHz | 0.20 to 0.25 of the estimate, where channel 30 leaves the range | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.2, -0.25 |
| phase margin | at least 50 degrees | ss | 58.45 degrees | 58.43 degrees | as the least bandwidth | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.25, wire-vctrl-ss-4 |
| relock | at most 1.5 us | ss | 1.172 us | 1.180 us | as the least bandwidth | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.2, -0.25 |
| model agreement | at most 20% | tt | 15.91% | 23.64%, missed | not swept | k1-loop-tt, w8-loop-tt-wire2x |
| spur cross-check | at most 3 dB | tt | 0.01 dB | 5.33 dB, missed | not swept | k1-loop-tt, w8-loop-tt-wire2x |
| reference spur from the ring's edges | at most -35 dBc | tt | -93.89 dBc | -86.50 dBc | not swept | k1-loop-tt, w8-loop-tt-wire2x |

The first divider cell's top input frequency with doubled wire loads is
28.6 GHz at tt and 23.0 GHz at ss, 159% and 171% above the ring's top
there (runs w8c-divtop-tt-w2 and w8c-divtop-ss-w2). The row
divider_top_wire2x holds it in every sign-off run.

The ring's top is the first margin to go. It runs out at a fifth of the
estimate, while the routed wire alone is 0.09 of it, so the ring needs an
extraction of one stage and its bank before the range can be stated for a
layout. The first divider cell holds 1.5 times its estimate at the ring's
top. The loop model's margins hold until the range runs out. With every
local net doubled, the loop at tt still locks with every divider period
right, but its model agreement and its spur cross-check miss their limits.
The loop testbench takes about 2500 s of CPU a corner, too long for a row of
its own at doubled wire loads in every sign-off run, so its run at tt
stands recorded here and in the pending list.

## 3 Corner crossings

Each block's shortest testbench ran once at the four crossings that the
specification's ranges allow. These are slow process at -40 C and 0.665 V,
fast process at 125 C and 0.665 V, fast process at -40 C and 0.735 V with
resistors and capacitors 20% high, and slow process at 125 C and 0.665 V
with them 20% low (`make crossings`, schematic). The document "Corner
crossings", which `benches/crossings.py` writes from the runs, gives every
figure with its run and CPU time.

The result of each testbench at each crossing is listed in the following
table. An entry gives the worst figure against its row, and each run is
named cross-BENCH-CROSSING.

| testbench | ss, -40 C | ff, 125 C, 0.665 V | ff, -40 C, passives +20% | ss, 125 C, passives -20% |
| --- | --- | --- | --- | --- |
| ring, range and overlap | met, 3.56 to 10.25 GHz, 89.5% | met, 2.90 to 10.19 GHz, 40.5% | missed, the first divider cell does not divide by 2 at band 0 | met, 2.82 to 8.49 GHz, 62.6% |
| divider, moduli 19 to 32 | met, 0 errors, release 0.64 | met, 0 errors, release 0.79 | missed, no output edge | missed, no output edge |
| output buffer, duty from the ring | met, 4.37% | met, 3.31% | met, 4.24% | met, 3.37% |
| pump, up against down | met, 1.78% | met, 1.77% | met, 1.46% | met, 1.10% |
| detector, dead zone and static offset | met, 0.49 and 3.53 ps | met, 0.50 and 5.17 ps | met, 0.41 and 2.23 ps | met, 0.50 and 6.96 ps |
| modulator in ngspice | met, 0 wrong moduli | met | met | met |

The bias testbench has no row of its own. Its start and currents at each
crossing are figures of the same document.

The divider is the block that the crossings find short. At fast and cold
with passives 20% high its CML tail, a copy of the beta multiplier, falls
while the load resistors rise, so the swing drops to 0.71 of that at tt
and the cells stop. At slow and hot with passives 20% low the first cell's
latches lose their regeneration. At slow and cold its rows are met, but
with doubled wire loads the release at modulus 32 reads 1.63 input periods
against the limit of 1 (same run). A tail taken from the pump reference
mends the first and third cases, and it was tried and then kept out of the
design, because the loop testbench's band sweep failed with it at tt. The
three cases stand in the pending list. The failure notes "Divider stops
at fast and cold with resistors 20% high", "First divider cell stops
latching at slow and hot with resistors 20% low" and "Band sweep unsettled
with the CML tail on the pump reference" give the runs.

At fast, hot and low supply the pump's up current exceeded its down
current by 2.15%. The upper device of the PMOS reference now has 272 fins
in place of 256, which centres the spread. The pump then reads 1.77% there
and 1.61% at worst over tt, ss and ff (runs cross-pump-ff-hot-low and
pm-pump-tt, -ss and -ff).

The pump and detector runs first ran past the sign-off command's 30-minute
time-out on a host loaded to about 14 runs on 8 cores, so the crossing
configuration now triples every time-out.

## 4 Mismatch

The mismatch testbench gives every transistor of the bias block, detector,
pump and divider its own threshold offset from a seeded Gaussian of 15 mV
sigma, over 20 fixed seeds (`make mismatch`). At tt the divider at 7.5 GHz
divided wrongly at 7 of the 20 seeds, 183 wrong periods in all, and 17
seeds failed the bias row (run mm-mismatch-tt, schematic). The bias block
held its pump reference inside the window that the bandwidth rows leave at
only 3 seeds, and its vset buffer swung at 5. Both rows, divider_mismatch
and bias_mismatch, are unmet and stand in the pending list.

Three attempts on the bias block were made on a trial copy of its
schematic. Mirrors built of one-fin units at a higher overdrive, a
beta-multiplier core of one-fin units and a single-loop vset buffer left
one failing seed in 20. Of these, 17 seeds ran through the testbench and 3
were screened at their operating points (runs bm-a1-tt, bm-a3-tt and
bm-a3-tt-s1517, schematic). The trial copy is not in the
design, because the rows that use the bias have not been run on it. The
failure notes "Divider stopped or miscounted under threshold offsets",
"Pump reference and vset spread under threshold offsets" and "vset buffer
swung with its output devices both off" give the causes and the attempts.

## 5 Estimated area

The estimated area of each analog block is listed in the following table.
It comes from the device count and the kit's fin and gate pitch, with a
routing factor of 2, and from the filter's capacitors at 2 fF/um2 (document
"Area and wire-load estimate", sections 1 and 2, made by `make area`). The
logic's area will come from the flow, which has not been run.

| block | transistors | area (um2) |
| --- | --- | --- |
| ring with bank and drive | 94 | 344.5 |
| divider | 453 | 91.2 |
| output buffer | 8 | 1.5 |
| phase detector | 42 | 2.3 |
| charge pump | 71 | 84.4 |
| bias | 92 | 59.7 |
| loop filter | 6 | 18626.9 |
| all analog blocks | 766 | 19210.5 |

The filter's capacitors take 97% of the area. Their density is an
assumption for finger capacitors in the lower metals, since the kit has no
capacitor of its own.
