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
