# Pump operating points lost at some trim codes

The first DC run of the model testbench held the bias, the filter in preset
and the pump in one deck, with one operating point for each trim and pump
state. Every point fell back to gmin stepping on the pump's floating dummy
devices, the point at trim 4 with up held failed, and the 63 points cost 14 s
of CPU at tt.

A DC sweep across the trim codes, with bench sources that move each logic
level linearly from one whole code to the next, then gave the same currents
to 1e-5 at tt, ss and ff. With the pump's trim bits swapped it stopped at ff
with "timestep too small" between codes 13.5 and 14, and with finer steps at
7.75. The bias and the filter now have their own deck, and the pump deck takes
one operating point for each trim and state at whole codes, and only vctrl,
which moves the pump smoothly, is swept.

After the pump reference was scaled down, that deck still failed at ff, and
at tt with the swapped bits, on node en, which the bias and the pump share.
en now comes from a source of its own without the 1 kohm output resistance,
which carries no DC current into the gates. The pump run then converged at
tt, ss and ff and with the swapped bits, in 3 to 11 s.
