# Divider stops at fast and cold with resistors 20% high

At ff, 0.735 V and −40 C with every resistor and capacitor 20% high, a
corner crossing outside the rows' three corners, the divider gave no output
edge after any of its 14 releases at 7.5 GHz, and none on the ring at
13.80 GHz (run cross-div-ff-rc-high, schematic). The testbench counted 99
wrong periods and then stopped on its release check, so the rows divider,
divider_wire2x and divider_release read not measured. The ring testbench
found the first divider cell no longer dividing by 2 at band 0 at either
end of the window, and gave no figures (run cross-ring-ff-rc-high).

The CML tails copy the beta multiplier's current through ncml, and that
current falls faster than the load resistors rise, so the swing falls with
them. The following table gives the ncml current from the bias testbench
and its product with rfactor, which the CML swing follows, as a share of
the product at tt (schematic).

| condition | ncml (uA) | swing against tt | run |
| --- | --- | --- | --- |
| tt, 0.700 V, 25 C | 24.86 | 1.00 | cross-bias-tt |
| ss, 0.665 V, −40 C | 16.39 | 0.79 | cross-bias-ss-cold |
| ff, 0.665 V, 125 C | 37.91 | 1.22 | cross-bias-ff-hot-low |
| ff, 0.735 V, −40 C, passives +20% | 14.76 | 0.71 | cross-bias-ff-rc-high |
| ss, 0.665 V, 125 C, passives −20% | 31.60 | 1.02 | cross-bias-ss-rc-low |

The same fall of swing at ss and −40 C is the cause of the early release
at modulus 32 with doubled wire loads (see the note on the release at ss
and −40 C on the bias block's tail). At the nominal wire load that release
reads 0.64 input periods, within its row (run cross-div-ss-cold).

## Mend studied

The mend takes the tail reference from the pump reference in place of the
beta multiplier. Ncml_src moves its gate from vp to ref_gate and becomes
72 fins at l=100n, twice Nsense_src, which carries half of VDD over Rsense.
The tail current then follows VDD over a resistor of the load's own type,
and the swing holds within about 7% over the conditions below (scratch
worktree, schematic).

| condition | ncml (uA) | swing against tt | run |
| --- | --- | --- | --- |
| tt | 28.51 | 1.15 | mend-bias-tt |
| ss | 21.92 | 1.06 | mend-bias-ss |
| ff | 37.88 | 1.22 | mend-bias-ff |
| ff, 0.735 V, −40 C, passives +20% | 25.52 | 1.23 | mend-bias-ff_rc_high |

The bias testbench started at every one of these, and the pump reference
itself did not move (12.985 against 12.986 uA at the crossing). The
following table compares the divider testbench with both tails. Each entry
gives the wrong divisions and release_err_periods at 0.15 and 0.30 fF of
wire load.

| condition | beta multiplier | run | pump reference | run |
| --- | --- | --- | --- | --- |
| tt | 0, 0.648 and 0.641 | divbias-div-tt | 0, 0.648 and 0.641 | mend-div-tt |
| ss | 0, 0.559 and 0.551 | divbias-div-ss | 0, 0.561 and 0.553 | mend-div-ss |
| ff | 0, 0.799 and 0.735 | divbias-div-ff | 0, 0.799 and 0.794 | mend-div-ff |
| ss, 0.665 V, −40 C | 0, 0.640 and 1.632 | cross-div-ss-cold | 0, 0.639 and 0.552 | mend-div-ss_cold |
| ff, 0.735 V, −40 C, passives +20% | no edge | cross-div-ff-rc-high | 0, 0.800 and 0.796 | mend-div-ff_rc_high |

The ring testbench met every row with the mend at tt, ss, ff and the
crossing, and its first cell divided at band 0 (runs mend-ring-tt, -ss, -ff
and -ff_rc_high). The mend also closes the early release at ss and −40 C.

The testbench starts ncml at the beta multiplier's level. With the mend,
ncml was up to 8 mV from its final level at the first release at 1.5 ns,
and 26 mV at ss and −40 C with doubled wire loads, against about 1 mV
before. The reference amplifier's 2.2 uA tail now also charges the gates of
Ncml_src, so the testbench's start levels would follow the mend, and the
tail's settling after en belongs in the bias testbench's start check. The
CML current rises by about 15% at tt, which adds about 0.1 mW. The mend
does not cover the stall of the first cell at ss and 125 C with passives
20% low (see the note on that crossing).

## Mend tried

The mend was then put into a trial copy of the bias schematic, with the testbench starts
of the divider and first-cell testbenches refitted (see the note on the
divider testbench start with the CML tail on the pump reference). The bias
testbench now also requires the tail copy to restart within 1% of its level
after the ramp, as the pump reference does, and prints ncml. At tt it
started, gave ncml at 482.1 mV and 28.51 uA, and drew 0.161 mW (run
tail-bias-tt, schematic). A copy of the testbench that prints the bias
nodes gave ncml at 486.2 mV at ss, 476.2 mV at ff and 480.7 mV at ss and
−40 C, and the tail within 0.1 mV of its level 5 ns after en rose again at
each (runs tail-probe/run-ss, -ff and -ss_cold, schematic).

The divider testbench ran with the first refitted start, which left ncml up
to 17 mV low at the first release. Its release runs at 7.5 GHz gave the
following figures. Each entry gives the wrong divisions and the worst
release error at 0.15 and 0.30 fF of wire load (schematic).

| corner | release run | run |
| --- | --- | --- |
| tt | 0, 0.648 and 0.641 | tail-div-tt |
| ss | 0, 0.562 and 1.507 | tail-div-ss |
| ff | 0, 0.799 and 0.794 | tail-div-ff |

The 1.507 is the first release at ss with doubled wire loads, which the
start caused. The switching runs on the ring did not finish within the
sign-off command's 30 minutes on the shared host, so the rows divider,
divider_wire2x and divider_release read not measured in these runs. The
first-cell testbench met divider_top_wire2x at tt with the final start,
171.3% with the cell passing at 30 GHz, the top of its scan (run
tail2-div_top-tt).

The loop testbench failed at tt, and every one of its rows read not
measured (run tail-loop-tt). The model chain's band sweep found the ring
not settled in its first measured band, because ncml now recovers from the
sweep's start through the reference amplifier (see the note on the band
sweep with the CML tail on the pump reference). The runs were stopped
there. The schematic keeps the tail on the beta multiplier, and the
crossing stays listed.
