# First centring read the corner spread against the old filter

The centring step reads each parameter set's corner spread as its filter
values over those of the circuit it was measured on. After the loop moved
to 7.7 uA, 16 kohm, 20 pF and 1 pF, the script still divided by 6.4 kohm,
40 pF and 2.7 pF, so the spread it applied to a candidate was wrong on the
sets of the new circuit. At 7.7 uA the pump's up-to-down mismatch also rose
to 2.35% at ss, above the pump row's 2% (run fin-pump-ss), since the
switches' leakage is a larger share of a smaller current.

The reference values now follow the schematic, and the centring run on the
7.7 uA circuit's own sets (runs cases-model-tt, -ss and -ff) chose 15 uA,
8 kohm, 35 pF and 2.25 pF. The pump row reads 1.87% at ss there (run
fin2-pump-ss).
