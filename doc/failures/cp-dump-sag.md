# Dump node sagged while one current was steered away for long

With 14 uA tails, the replica amplifier could not supply the full down current
while up stayed asserted, as in acquisition. The dump node fell to about 60 mV
over 3 ns, and the current into vctrl still drifted by 0.8 uA when the pump
bench averaged it (tt, trim 15, 0.36 of VDD, schematic). Charge sharing at the
next switching edge would follow in the loop.

Both amplifier tails now carry about twice the largest pump current. In a DC
run of the schematic (scratch) the dump node stays within 45 mV of vctrl with a
full current into it at every corner, and the averaged current settles within
the first reference period.
