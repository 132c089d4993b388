# The stand-in lost a ring cycle with a large modulus sum

With junction areas on every device the settling run at ss missed lock by
253 ppm over its last 40 cycles (run j3-loop-ss). Its phase error settled
towards +40 ps, but every 40 to 90 cycles two divider periods came 92 and
41 ps short, one ring period between them, with no step of vctrl.

The stand-in adds each modulus to its sum through a pulse with a time
constant of 0.5 ps, and then rounds the sum. The sum's truncation error is
judged against its whole value, which reaches thousands of cycles, so the
time step through the pulse grew to several picoseconds late in the run.
The trapezoidal rule then rang, the sum ended 29.46 cycles up in place of
30, and the rounding kept one cycle too few (scratch run of the settling
deck to 740 ns). The new junction capacitance only moved the time steps
that exposed it.

The stand-in's time-step term now holds the step near a picosecond through
every add pulse. The scratch run showed no short period over the same 180
cycles, at the same CPU time (run j5-loop-ss for the whole testbench).
