# Model against the transistor run off by the lock voltage

With the law run's lock voltage v0 as the reference for the model's start, the
model's phase after the reference step drifted from the transistor run's by
2.33 ps over ten cycles, 30% of the 7.74 ps that those cycles correct (run
a2-loop-tt). Before the step the transistor loop was still moving by 0.25 ps a
cycle. The model put its ring about 45 ppm from where the transistor ring ran,
and at 4 ns a cycle that alone moves the phase by as much as the correction's
share allows.

The transistor loop's own lock voltage is now taken from its ten cycles in
lock. The model runs from the state at the first compared edge in lock, and
the lock voltage that brings its phase errors nearest the measured ones is the
reference for the comparison after the step. On the waveforms of run
a2-loop-tt, with the model testbench's set made again at tt in a scratch
folder (offline-tt), it lay 0.108 mV below v0, the model followed the ten
cycles in lock within 0.077 ps rms, and the comparison after the step read
2.95% of the correction. A model with half the pump current still reads over
20% in the unit test of the method.
