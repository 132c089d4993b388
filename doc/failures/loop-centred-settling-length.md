# Centred loop settles later than 500 cycles at the slow corner

The centred loop has a lower least bandwidth than the present loop (3.16
against 3.91 MHz at ss), and its zero time constant R1 C1 is 320 ns. The
sampled model, started half a tap from the lock voltage with the release
lag, holds the last 40 cycles within 10 ppm only from cycle 505 at ss, where
the present loop did so from cycle 410 (build/model-dev/lc-settle.txt and
lc-settle-present.txt). The settling run of 500 cycles would thus have ended
at the lock row's limit. Every filter of the centring grid with the same
phase margin and room settles within 10 ppm at cycle 504 or later at ss
(build/model-dev/lc-candidates.txt).

A settling run of 750 cycles at every corner, the model's 1 ppm point at ss
rounded up, read 0.006, 0.687 and 0.006 ppm at tt, ss and ff (runs
lc-loop2-tt, lc-loop2-ss and lc-loop-ff), but cost about 1300 s of CPU a
corner and put CI near 36 minutes. The loop was then centred again on the
sets of the centred circuit (8 kohm, 35 pF, 2.25 pF and a 15 uA reference),
whose model holds 10 ppm from cycle 338 at tt, 452 at ss and 214 at ff
(runs fin-model-tt, fin-model-ss and fin3-model-ff). Each corner now
settles for about 150 cycles past that point (500 at tt, 600 at ss, 350 at
ff), and the fractional run lasts 400 cycles in all.
