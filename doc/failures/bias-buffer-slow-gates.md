# vset buffer overshot while charging C1

The first buffer ran each input pair at 5 uA and had output devices of 80
and 60 fins with 60 fF Miller capacitors. In a preset-settling run at ss it took
54 ns to settle a tap 0 to tap 8 step within 1 mV, and C1's plate overshot by
11 mV. Once vset reached the tap, the output gate had to rise by about 0.25 V
to cut the current into C1, but it was slewed only by the small difference
current of the input pair, about 15 mV/ns, so vset ran past the tap while C1
was still charging.

The tails were doubled, the output devices widened to 240 and 160 fins with
8-fin mirror references (so a smaller gate swing carries the same current),
and the Miller capacitors cut to 40 fF. The same run then settled in 34 ns
with 0.9 mV of overshoot, and a one-tap step in 14 ns (schematic). The
second input pairs added later kept these tails, with 16-fin references.
