# Switched bank with series switches could not give the band span

The first band bank placed each MOS capacitor in series with an NMOS switch to
vss. With the switch open, the capacitor still loaded the ring through the
switch's drain capacitance and the wire load on the floating node, and the
gate overlap of a 40 nm capacitor added as much again. In a scratch transient of
the ring at tt (schematic), the bank with every bit off already held the fastest
band near 7.6 GHz against about 20 GHz without the bank, and the least
significant bit moved the frequency by 17%. A span of about 3 to 1 was out of
reach with that ratio of on to off capacitance.

The fix drives the capacitor plates instead of switching them. Each bit sets
the source and drain of a P capacitor high and of an N capacitor low, so the
channel forms over the swing, and the opposite levels leave only the overlap
charge. The capacitors use L = 150 nm, and the plate drivers sit behind the
channel, so their size adds nothing to the off capacitance.
