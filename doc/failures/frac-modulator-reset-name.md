# Modulator reset resistor named twice in the loop deck

The loop deck places the modulator's reset source through a resistor named
`rc_rst`, and the loop's own rst source through a resistor of the same name.
ngspice stops on the second with "device already exists, bail out", as a
two-resistor deck showed before the first fractional run. The loop deck now names the modulator's
resistor `rc_rst_n` and its wire load `crst_n`.
