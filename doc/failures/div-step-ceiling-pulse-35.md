# Release run stopped at ff with 35 steps an input period

The pulse runs were tried with a step ceiling of 1/(35 fin), 3.81 ps at 7.5 GHz, with the ring runs left at 2 ps. At ff the release run stopped with "Timestep too small" at 27.62 ns, 20 ps after the release of modulus 20, so that release had no first edge (scratch run /tmp/divstep/s-ff-p35 of the expanded ff deck, release sequence cut to 30 19 32 20, one wire load). The same deck at 50 steps an input period ran through (/tmp/divstep/s-ff-p50). Up to the stop the release errors of the two runs agreed within 0.004 input periods. The 35-step run stopped 83% of the way through, after 144 s of CPU time, and the whole 50-step run took 211 s.

The run failed on convergence at a release, not on accuracy. The bench keeps 50 steps an input period for the pulse runs.
