# Transistor run started 230 ps from lock by its own pre-run

The all-transistor lock run started from initial conditions, released the
divider for half a reference period to bring it to its held state, and held
it again up to the release. At tt the divider output fell at the start and
rose 1.37 ns into that pre-run, while rst was low, so the detector set DN and
held it until rst rose again. vctrl fell 3.4 mV before the release, and the
run started 234 to 254 ps from lock at the three corners (runs base-loop-tt,
-ss and -ff, the testbench as it then stood).

rst is now held from the start to the release. The stray divider edge then
falls while the detector is held, and the first periods after the release
count 30 at tt, ss and ff, with vctrl 0.7, 0.6 and 0.9 mV above v0 at the
release (scratch runs exp1, expss1 and expff1, 17.5 ns each). The pre-run had
been needed before the divider's reset was reworked (failure note, Lock run
could not start at the fast corner). A first run of the same deck then finds
the first divider edge, and the reference edges after the release are moved
onto it.
