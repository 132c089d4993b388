# Runs of the short mismatch testbench that stopped

The first deck of the divider's first cells started from the seed's bias
state alone, without uic. Its operating point went through gmin and
source stepping and a transient start, and failed after 45 s of CPU at tt
without offsets (scratch run c4-scratch/e1), because the TSPC cells and
the register bits have no unique DC state. Each front run now holds every
node at a recorded start while its operating point is found: the nominal
front's state, taken after 40 input periods held in rst from a start with
uic, with the seed's own bias nodes and the CML cell's references from
the seed's bias run. The nominal front then divides right from its first
period at tt, ss and ff.

The tap voltages were first read from one operating point a tap, from the
bias run's last state as nodeset. Every tap after the first needed gmin
stepping, and at seed 7 at tt one tap failed whole (scratch run
c4-scratch/t3). The bias run now steps through every tap for 4 ns and
reads each over the last 1.5 ns of its dwell. Without offsets at tt these
readings lie within 0.3 mV of the operating points.

The pump's currents were then read from operating points with up or down
on. At seed 9 at ff the one at tap 4 failed (scratch run c4-scratch/f8).
Each current now settles for 4 ns in a transient that starts from the bias
run's last state, held while its operating point is found. Without
offsets at tt the currents agree with the operating points within 0.03%.

At ff the front at 7.5 GHz stopped with "timestep too small" at 4 of the
first 12 seeds and without offsets (run c4-mismatch-ff, first try, and
scratch runs c4-scratch/f7 and c4-scratch/ffdbg). The node named was a
bias input held at a rail (en, tap3, xbias.enb), and the run stopped at
the same time when that input was tied to its rail through 1 Ohm, when the
tap was 0 in place of 4, with uic, with trtol at 1, and with ten times the
iterations a step. The runs at the ring's top, with steps of 1.45 ps
against 2.67 ps, never stopped. Gear's method and a shunt of 10 aF on every
node each ran some of the stopped decks and not others, and steps of 2 ps
with the shunt ran all four, in 13.6 to 15.2 s of CPU against about 9 s. A
front run that stops is now made again with steps of 2 ps and 10 aF on
every node, under a tenth of the least wire load, and then with steps of
1 ps. The cause inside the models has not been found.

The detector run stopped at the first reference edge with the default
charge tolerance ("trouble with node ref_in"). A tolerance of 1e-18 runs
it in 1.4 s, and a run that still stops is made again with the detector
testbench's tolerances. The bias run with a 50 ps ceiling stopped 1.2 ns
after en rose at seed 2 at tt (scratch run c4-scratch/t6), and such a run
is made again with a 20 ps ceiling, as before.

With dwells of 4 ns, vset was still settling at some taps when it was
read. At ss seeds 9, 12 and 13 swung by 1.2 to 2.6 mV in the 1.5 ns windows
against the limit of 1 mV (first run of c4-mismatch-ss), and about a
straight line through each window by 0.36 to 0.53 mV, while seed 5 at tt,
whose buffer oscillates, swung by 157 mV about it. The swing is now read
about that line, and the first dwell at tap 0, which follows a step of
four taps, lasts 6 ns.

With these changes every run of the testbench ended at the three corners
(runs c4-mm-tt, -ss and -ff, schematic). At tt the bias run of seed 2 was
made again with the 20 ps ceiling, and ss needed no second run. At ff
three bias runs (seeds 3, 4 and 19) and six front runs at 7.5 GHz (the
nominal run and seeds 1, 3, 11, 13 and 16) were made again, and each ran
with the 20 ps ceiling or with 2 ps steps and 10 aF. No seed at ss swung
by more than 1 mV about the trend of vset. The folders of the earlier runs
named in this note were not kept.
