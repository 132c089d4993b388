# Ring testbench stopped at the fast corner

At ff (0.735 V, -40 C, cwire 0.15 fF) the ring testbench stopped with
"Timestep too small" on xvco.ring1 at 2.45 ns, in its first run (band 0,
vctrl at 0.36 of the supply), run ring-ring-ff-base. That run's step was
2 ps, because it came from a fixed 8 GHz guess of the period while the ring
ran at 12.7 GHz. At ff the tap inverter outputs, which carry only their wire
load, fall from 80% to 20% of the supply in 1.9 ps, so one step spanned the
whole edge. Newton iteration on the kit's models (which have no voltage
limiting) failed on that step and then at every smaller step. The stop came
26 periods after the start, and the same run finished with a 1.5 ps or a
1 ps step, so neither the start state nor the circuit was the cause. The
2 ps ceiling of the earlier fix lay below the tap edge at tt but not at ff.
With the doubled wire loads the edges are slower, and that run finished.

The measures of the stopped run fell inside the simulated part, so the
testbench printed figures, and only the sign-off tool voided the run.

The testbench now measures the fastest period at the corner (band 0 at the
top of the window) and holds the step to a 72nd of it, which is half of the
fastest rail-to-rail edge found on the tap and converter outputs at ss and
ff (0.97 ps at ff). It also fails when a transient ends before its stop
time.
