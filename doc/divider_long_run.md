# Divider long run

## 1 Purpose

The divider testbench in CI proves every modulus from 19 to 32, the release
from rst and the ring's top frequency, in 440 to 500 s of CPU a run. The long
mode of the same testbench (`long = 1`) adds a sequence of 72 moduli at
7.5 GHz with four periods of every modulus, a switching run on the ring, and
switching runs at 1.15 and 1.3 times the ring's top frequency. `make
div-long` runs it at ss, tt and ff with both wire loads, two runs at a time,
and keeps the row table and the figures in `build/div-long`.

## 2 Run of the schematic

`make div-long` was started once, on the schematic of the divider as
committed with its hold after an output edge. Each pair of runs ended 30
minutes after it started. The target was stopped after 60 minutes,
just after the last pair had started, because it would have run into the
time kept for CI. The runs at tt and ff with doubled wire loads were
therefore not made. The run was made with the earlier netlist of the
testbench, which held both inputs in every run, so its CPU times are higher
than those of the present testbench.

The long sequence (run 9) of each run that was made is listed in the
following table.

| corner | wire load | periods checked | wrong | coverage short by | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.15 fF | 72 | 0 | 1 | 1008 |
| ss | 0.15 fF | 72 | 0 | 1 | 975 |
| ss | 0.30 fF | 72 | 0 | 1 | 1074 |
| ff | 0.15 fF | 72 | 0 | 1 | 1150 |

No period of the long sequence divided wrongly at any corner that was run.

## 3 Open faults

Each of the four runs ended at the sign-off command's limit of 30 minutes
on one run, during run 10, so the switching runs on the ring and
above its top frequency gave no figure. Runs 9 to 12 together take more
than the limit, and the long mode needs either a longer limit for the
divider testbench or its runs split over several decks.

Each long sequence checked 72 periods where the testbench expects 73, so the
coverage is short by one period and the run counts as failed. The cause is
not found yet.

Runs 10 to 12 of the long mode were then run once at tt on a scratch copy of
the cut testbench, outside `make div-long`. The ring's long sequence (run 10)
checked 74 periods with none wrong in 856 s of CPU, so it now ends within
the limit. The switching runs from the pulse source at 13.36 and 15.10 GHz
(runs 11 and 12) divided right, in 168 and 156 s, but each checked 14
periods where 15 are expected. One spare period added to the stop time did
not change the count, so the stop time is not the whole cause. The runs from
the ring check their full count, and the runs from the pulse source are one
period short with both the old and the new pulse source.

Both faults are listed in the pending list under `divider_long_run`.
