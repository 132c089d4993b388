# Model testbench timed out in a loaded sign-off run

The landing CI of the corner-crossing work (commit b63c0aa) ended with
SIGNOFF FAIL after 6547 s. The model testbench at tt had not finished
after its 15 minutes, so every model row at tt had no value. The planted
fault on the pump trim, which must fail bandwidth_max, then failed as a
check, because bandwidth_max failed without the fault too.

The testbench takes 250 to 290 s of CPU a corner on an idle host (runs
k1-model-tt, -ss and -ff). In a whole run every core is busy, and each
testbench then takes 1.3 to 3.6 times its idle CPU time (894 s at tt in
an interrupted clean-clone run of the same commit, with the divider
testbench at 1378 to 1506 s against 585 to 625 s idle). The rows of the
wire-load and crossing work added the top-frequency testbench and the
detector's reset testbench at every corner, and pushed the model run past
its time-out. The earlier landing CI (3040 s) had passed with the same
time-out.

The sign-off configuration now doubles every time-out (patience 2), and
the model testbench's own time-out is 20 minutes, so 40 minutes in all.
The length of the whole run is listed as ci_time in the open items.
