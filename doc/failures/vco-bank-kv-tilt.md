# Single-polarity bank tilted Kv/f across the bands

A bank of P capacitors alone loads mainly the low half of the swing and slows
the rising edges, which the control voltage does not touch, so Kv/f fell as the
band code rose. N capacitors alone did the opposite. In scratch transients at tt
(schematic), Kv/f went from 0.53 at band 0 to 0.44 at band 31 with P
capacitors only, under the 0.45 per volt that the loop needs, and rose to 0.74
with N capacitors only.

The bank now switches an N and a P capacitor together for every unit, in the
ratio 65 to 104 fins. With that mix the ring bench found Kv/f within 1.5% over
the 32 bands at each of tt, ss and ff (schematic).
