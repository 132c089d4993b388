# Divider stopped or miscounted under threshold offsets

With a threshold offset of 15 mV sigma on every transistor, the whole
divider at 7.5 GHz on the bias block (run mm-mismatch-tt, schematic)
divided wrongly at 7 of the 20 seeds at tt, and div_errors read 183 against
its limit of 0. Seeds 7, 8, 9, 12 and 14 gave no output edge after the
release. Seed 3 counted about half of every modulus (9 for 19, 16 for 32)
and then held 13. Seed 2 counted every odd modulus one short (18 for 19, 30
for 31), so its first cell never divided by three.

At ss (run mm-mismatch-ss) 9 seeds failed and div_errors read 172, with
no output at seeds 7, 9, 12 and 14.

At tt the five seeds without output had the five lowest voltages on ncml,
0.34 to 0.41 V against 0.46 V without offsets, and every seed at 0.45 V or
more gave edges. At ss the four had 0.38 to 0.47 V against 0.51 V, among
the five lowest. ncml sets the tails of the CML cell through mirrors of 12 fins
from a 2-fin diode, so a low ncml, or a diode whose threshold sits low,
starves every tail and shrinks the 0.3 V swing that the latches and the
single-ended references (vref and vmid) need. Seeds 2 and 3 had a high
ncml (0.57 and 0.60 V), but seed 19 at 0.59 V counted right, and which
stage failed at those two seeds has not been isolated.

## 1 Tail from the pump reference

The runs of this and the following sections were made on a trial copy of
the bias schematic and the mismatch testbench. With the tail reference taken from ref_gate (the mend of the note on the
crossing at ff with resistors 20% high), seeds 2, 3 and 8 divided right at
tt (runs dm-s1-mend-s2, -s3 and -s8, schematic), and seeds 7 and 12 counted
every period right but ran one period short (run dm-s0-base). Seeds 0 and
1 then gave no output edge after the release (29 errors each, run
dm-mm-tt, stopped after these two seeds). The bias runs of that run cover
all 20 seeds. ncml read 0.482 V without offsets and 0.398 to 0.614 V over
the seeds, and the two seeds without output had the lowest levels (0.398
and 0.424 V, seed 10 also 0.424 V).

A least-squares fit of ncml over the 20 seeds against the offsets of the
tail reference gives the following sensitivities, with 3.5 mV rms left
over (run dm-mm-tt, schematic).

| device | ncml shift per offset (mV/mV) |
| --- | --- |
| Ncml_src | +2.74 |
| Nsense_src | −2.65 |
| Ncml (diode) | −0.82 |
| Nref_in, Nref_fb | +0.47, −0.47 |
| Nref_load, Nref_diode | −0.40, +0.30 |

Ncml_src and Nsense_src share ref_gate in weak inversion, while the diode
runs in strong inversion, so a mismatch between the two PMOS sources moves
ncml by nearly three times the offset. This pair sets 57 mV of the 60 mV
sigma that the table predicts for ncml. The output stopped at 58 mV below
the level without offsets and held at 34 mV below (seed 7).

## 2 Testbench start

The mismatch testbench starts the divider from the bias run's node
voltages with uic. The models start every device charge from zero, so a
node held only by gate capacitance loses its .ic at the first step (a
72-fin gate set to 0.3 V read 1.0 V after 2 fs in a one-device deck), and
the bias restarts. Before the mend this cost nothing, because vp returns
within 0.5 ns. With the mend ncml follows ref_gate, which the reference
amplifier's 2.2 uA tail slews across 144 fins of l = 100 nm. At seed 12
ncml fell from 0.614 to 0.293 V and came back at about 6 ns (deck k12 of
run dm-diag), the first output edge came 32 input periods after the
release at 1.5 ns instead of 19, and the run ended one period short. In
the trial copy the release waits until 10 ns. The divider's own release
is checked by the divider testbench, so this does not ease a row.

## 3 Attempts

Attempt 1 sets the tail with a swing loop in the bias block, which holds
the drop across a replica of the CML load at 0.47 VDD (0.33 V at tt). The
replica is a 2-fin tail (Nrep, l = 40 nm, as a sixth of a 12-fin tail) under
12 kOhm (six 2 kOhm loads). A five-transistor amplifier (10 uA tail from vn,
4-fin pairs at l = 60 nm) compares the replica's drain with a 66k/74k
divider of VDD and drives the gate of Ncml_src, which still feeds the 2-fin
diode, so ncml keeps its low impedance against the tails' kicks. 200 fF from
ncml_gate to vss sets the dominant pole. The loop cancels the offsets of
Ncml_src, Nsense_src, the reference amplifier and the diode, and leaves the
amplifier's input offset and the replica against each tail. The swing no
longer depends on the resistor spread, because the target is a ratio of
VDD. The pump reference is unchanged.

The following table gives the bias block with the CML cell as its load, on
both tails, settled 140 ns after en (decks loop_tt, _ss, _ff and mend_tt,
_ss, _ff of run dm-diag, schematic). Half swing is VDD − vref.

| corner | ncml, mend (V) | ncml, loop (V) | half swing, mend (mV) | half swing, loop (mV) | supply current, mend (mA) | supply current, loop (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.482 | 0.482 | 173 | 173 | 1.149 | 1.191 |
| ss | 0.486 | 0.496 | 159 | 167 | 0.906 | 0.968 |
| ff | 0.476 | 0.473 | 185 | 181 | 1.516 | 1.544 |

The loop settles within 10 ns of en with 2 mV of overshoot on ncml, and
holds the replica within 2 mV of its target at tt. It costs about 40 uA
(29 uW at tt). At seeds 0 and 1, which gave no output with the mend alone,
ncml read 0.494 and 0.485 V and every period was right (run dm-a1-s01,
with the 200 fF then returned to vdd, which moves no level).

The divider and top-frequency testbenches start the bias from .ic values
with uic while VDD ramps in 200 ps. A capacitor to vdd carries ncml_gate up
with the supply and turns Ncml_src off, and the amplifier's 10 uA slews it
back at about 50 mV/ns, well after the first release at 1.6 ns (reasoned,
not run). The capacitor therefore goes to vss, and both testbenches start
ncml_gate at 0.415 V, where it settles within 6 mV at every corner. In a
deck that starts the bias and the CML cell as the divider testbench does,
the tail bias then sits within 5.4, 0.6 and 1.4 mV of its settled level at
the first release at tt, ss and ff (decks start_tt, _ss and _ff of run
dm-diag).

With the loop, seeds 10 and 12 also counted every period right, with ncml
at 0.487 and 0.457 V (run dm-a1-s10), and so did seed 3, which halved its
moduli before the mend, at 0.474 V (run dm-a1-s3). Seeds 0, 1, 3, 10 and
12, which include the two that stopped and the two extremes of ncml with
the mend alone, so read 0 errors (screened at tt, schematic). Section 3.1
gives the run over all 20 seeds. The divider
testbench's rows hold with the loop, as the following table gives
(schematic). Each entry gives the wrong divisions and release_err_periods,
with the mend alone from that note's runs in parentheses.

| corner | 0.15 fF wire load | 0.30 fF wire load | run |
| --- | --- | --- | --- |
| tt | 0, 0.648 (0, 0.648) | 0, 0.641 (0, 0.641) | dm-div-tt |
| ss | 0, 0.561 (0, 0.561) | 0, 0.552 (0, 0.553) | dm-div-ss |
| ff | not run | not run | |

The schematic keeps the tail on the beta multiplier, since the mend
broke the loop testbench's band sweep (see the note on the band sweep with
the CML tail on the pump reference), and the row stays pending with 183
wrong divisions at tt as its figure.

### 3.1 20 seeds

Attempt 1 was run over all 20 seeds at tt on a trial copy, not on the
design, with the trial patch applied alone and the release at 10 ns (run
dm-a1-tt20, schematic). div_errors read 8, all at seed 9, and the other 19
seeds counted every period right. Seed 9 counted every odd modulus one
short (18 for 19, 30 for 31, 28 for 29) and every even modulus right, so
its first cell never divided by three, as seed 2 did before the mend. Its
ncml read 0.451 V against 0.482 V without offsets, inside the 0.425 to
0.547 V that the seeds spanned, and seed 14 at 0.425 V divided right, so
the shared tail bias alone does not explain seed 9. Two tails of the first
cell carry large offsets at this seed (Nintail −46.0 mV and Nfm_tail
−29.9 mV, both raising the threshold), but the stage that failed has not
been isolated. Seed 9 gave no output edge before the mend (run
mm-mismatch-tt) and was not reached with the mend alone.

The run took 6882 s of wall time with two seeds at once and 13430 s of
CPU, of which the 20 divider runs took 10514 s (453 to 618 s each). The
run at ss and the divider testbench at ff were not made, because tt
already misses the row.
