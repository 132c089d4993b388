# Mismatch runs stopped where the bias started

The first mismatch bench started the bias from the supply ramp and again from
en, with steps of 1 ns and the trapezoidal rule. At seeds 1 and 5 at tt it
stopped with "Timestep too small" within a nanosecond of the bias starting,
once in the ramp run (852 ns, with the supply near 0.6 V) and once 1.65 ns
after en began to rise. Gear integration with a 100 ps ceiling still stopped
at seed 1, and a 20 ps ceiling over the whole run finished it in 12.6 s of
CPU. In the 20 ps run the bias started within 0.5 ns, and vset, pgate and
ngate swung by 0.1 to 0.4 V within the next nanosecond while ngate went 60 mV
below ground, the same kind of fast swing that stopped the bias bench when en
switched. A second run in the same deck after a reset failed where a fresh
deck did not, so every run has a deck of its own.

The bench now starts the bias once, from en rising with the supply up, as
the sequencer does after reset. It uses Gear integration with a 100 ps
ceiling, and a source that drives nothing places a corner every 20 ps for
10 ns after en rises and for 5 ns after each tap or pump switch change,
which bounds the step there alone. All 21 bias runs at tt then finished,
at 13 to 22 s of CPU each.

The detector run's operating point failed at seed 0 in the same way, with
the bias nodes held at the seed's own started state. That run now starts
without an operating point from the last state of the same seed's bias run,
with the pump switches off and the detector reset, and its two comparisons
at -10 ps agree within 1% once the bias run ends with both switches off.
