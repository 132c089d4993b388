# Top-frequency check failed its own known pulse

The first form of the first divider cell's top-frequency testbench read its
period check on a written pulse of three input periods in the run that
divides by 2. That run lasts 15 output periods of 2 input periods after the
bias has settled, so the pulse of 3 gave only 10 rising edges where the check
needs 13, and the check counted three missing periods. The testbench stopped
with "the period check reads 3 wrong periods on the known pulse of 3" and
gave no figure (run w8-divtop-tt, schematic, 122 s of CPU).

The check now reads the written pulse in the run that divides by 3, whose
length fits 15 periods of 3. It reads the pulse right as 3 and finds every
period wrong when told 2 (runs w8-divtop-tt-w2 and w8-divtop-ss-w2).

The check then started 1.0 ns into each run, and at ff and −40 C it failed
at 7.5 GHz, on the first period only, at 2.60 input periods (run
w8dbg-divtop-ff). A run of the same deck with every edge printed showed that
the cell's output first toggles 1.5 ns after the start and that its period
then settles over a few output periods (scratch run at 16.99 GHz, dividing
by 3). At 1.5 ns the first period still read 2.5 to 2.6 input periods at
17.3 and 17.0 GHz, which put the top frequency at 16.6 GHz (run
w8b-divtop-ff-w2). The check now starts at 2.0 ns, where the same corner
divides to 21.2 GHz (run w8c-divtop-ff-w2).
