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
corner and put CI near 36 minutes. Each corner now settles for about 100
cycles past the model's 10 ppm point at that corner (500 at tt, 600 at ss,
350 at ff). The ss run's own tail falls by a factor of 1.6 every 40 cycles,
so 600 cycles are expected to read about 4 ppm there. The fractional run
lasts 400 cycles in all, 123 past the model's 100 ppm point at tt.
