# Divider long run

## 1 Purpose

The divider testbench in CI proves every modulus from 19 to 32, the release
from rst and the ring's top frequency. Its long mode adds a sequence of 72
moduli with four periods of every modulus, at 7.5 GHz and on the ring, and
switching runs at 1.15 and 1.3 times the ring's top frequency. The CML tail
comes from the bias block in both modes.

The long mode runs in three parts, because the whole of it on one deck
passed the sign-off command's limit of 30 minutes on one run. The following
table lists the parts.

| part | runs | input |
| --- | --- | --- |
| `long = 1` | long sequence (run 9) | pulse source at 7.5 GHz |
| `long = 2` | long sequence (run 10) | ring at band 0 and tap 8 |
| `long = 3` | switching run (run 10), then runs 11 and 12 | ring, then pulse source at 1.15 and 1.3 times its frequency |

Each part also runs the testbench's eight checks on written waveforms.
`make div-long` runs every part at ss, tt and ff with both wire loads, two
runs at a time, and keeps the row tables and the figures in
`build/div-long`.

## 2 Run of the schematic

`make div-long` ran once whole, in run folders div-long/part1, part2 and
part3, on the schematic with junction areas on every device. Every run
ended within the limit, the longest after 1006 s of CPU. Every period of
every run divided right, and every run checked as many periods as it
expects.

The long sequence at 7.5 GHz (run 9, part 1) gave the following results.

| corner | wire load | periods checked | wrong | coverage short by | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.15 fF | 73 | 0 | 0 | 783 |
| tt | 0.30 fF | 73 | 0 | 0 | 764 |
| ss | 0.15 fF | 73 | 0 | 0 | 749 |
| ss | 0.30 fF | 73 | 0 | 0 | 697 |
| ff | 0.15 fF | 73 | 0 | 0 | 774 |
| ff | 0.30 fF | 73 | 0 | 0 | 778 |

The long sequence on the ring (run 10, part 2) gave the following results.
The ring stops 3% later than the sequence needs, so it checks one period
more than the 73 expected.

| corner | wire load | ring (GHz) | periods checked | wrong | coverage short by | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.15 fF | 11.061 | 74 | 0 | 0 | 880 |
| tt | 0.30 fF | 11.058 | 74 | 0 | 0 | 855 |
| ss | 0.15 fF | 8.487 | 74 | 0 | 0 | 1006 |
| ss | 0.30 fF | 8.484 | 74 | 0 | 0 | 959 |
| ff | 0.15 fF | 13.804 | 74 | 0 | 0 | 769 |
| ff | 0.30 fF | 13.801 | 74 | 0 | 0 | 794 |

The switching runs of part 3 each checked 15 periods with none wrong. The
following table gives their input frequencies, fmax_ok_ghz and the CPU time
of runs 10, 11 and 12. At ff the scan reaches its ceiling of 17.5 GHz.

| corner | wire load | run 10 (GHz) | run 11 (GHz) | run 12 (GHz) | fmax_ok_ghz | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.15 fF | 11.061 | 12.720 | 14.379 | 14.379 | 211, 167, 173 |
| tt | 0.30 fF | 11.058 | 12.717 | 14.375 | 14.375 | 217, 156, 161 |
| ss | 0.15 fF | 8.487 | 9.760 | 11.033 | 11.033 | 250, 172, 158 |
| ss | 0.30 fF | 8.484 | 9.757 | 11.030 | 11.030 | 211, 145, 148 |
| ff | 0.15 fF | 13.804 | 15.874 | 17.500 | 17.500 | 170, 158, 153 |
| ff | 0.30 fF | 13.801 | 15.871 | 17.500 | 17.500 | 186, 159, 166 |

## 3 Faults mended

The earlier run checked 72 periods of the long sequence where 73 are
expected, and 14 of 15 in the switching runs from the pulse source. out
rises with the supply while the divider is held, and the sequencer stepped
on that edge, so the sequence ran one word early and its last edge fell
after the stop. rst now holds the sequencer at its first word. The failure
note "Long sequences from the pulse source one period short" gives the
cause in full.

The earlier run also reached the 30-minute limit on every run during the
ring's long sequence. The three parts now take at most 1006 s of CPU each.

The sign-off command reports the row divider_release as not measured in
every part, because the long mode has no release run, and so exits with a
failure. The target therefore judges each part by its rows. It fails when
divider or divider_wire2x is not met, or when any other row than
divider_release is not met. The run above was made before this change, and
its target exited with a failure for the release row alone. The judging
was then checked on the run's saved sign-off log, where it passes all three
parts, and on copies with a row marked failed or not measured, where it
fails.
