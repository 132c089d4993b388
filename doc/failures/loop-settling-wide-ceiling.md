# Settling run stopped at an 80 ps step ceiling

To cut the CPU time of the settling run, its step ceiling was raised from
20 ps to 80 ps. The run at the typical corner stopped with a time step too
small, once 18.6 ns after the start with a wider limiter term added around
both edges of the divided output (run loopfast-s80a-tt), and once 102.4 ns
after the start without it and without the count edge terms (run
loopfast-t80c0-tt). The first stop came 130 ps after a falling edge of the
reference, where the divided output falls too. The second came at an 80 ps
step towards the next falling edge, from a point where every node was at
rest.

With the count edge terms of the stand-in's step limiter dropped, since the
settling run keeps a fixed modulus, the same deck finished at 40 ps and at
50 ps at the typical, slow and fast corners (runs loopfast-s40c0-tt, -ss and
-ff, and loopfast-s50c0-tt, -ss and -ff). The testbench uses 50 ps. At the
slow corner the run read -2.91 ppm and -98.31 dBc, against -2.94 ppm and
-98.30 dBc at 20 ps with every limiter term (run loopfast-s20c1-ss), and took
482 s of CPU against 608 s.

Two other ways gave nothing. Dropping the narrow limiter term at the rising
edge of out made the run slower, 123 s against 110 s for 97 cycles with
30613 time points against 30388 (runs loopfast-t40e0-tt and
loopfast-t40c0-tt). Gear integration in place of
the trapezoidal rule took 153 s for the same cycles (run loopfast-g40c0-tt).
