# Release run stopped at ff with 40 steps an input period

After the 35-step trial the pulse runs were tried with a step ceiling of 1/(40 fin), 3.33 ps at 7.5 GHz, with the ring runs left at 2 ps. At ff the release run with the full sequence stopped with "Timestep too small" at 20.64 ns, 2.5 ns into the periods of modulus 32 after its release, so that release had no first edge and the eleven releases after it were never reached (scratch run /tmp/divstep/F-ff-p40 of the expanded ff deck, one wire load). The same deck at 50 steps an input period ran through with errors 0, release_err_periods 0.79915 and release_spread_periods 0.92875 in 657 s of CPU time (/tmp/divstep/F-ff-base9). This repeats the stop at 3.3 ps with a modulus of 32 in the earlier divider step trials.

The bench keeps 50 steps an input period for the pulse runs. A ceiling between 40 and 50 steps could save at most a fifth of the release run and an eighth of the bench, and would sit next to a setting that stops at ff.
