# Co-simulation aborts with a time step too small

The first run of the mash_cosim bench used a maximum step of 5 ps and passed
at tt. A small deck of the same output path (a dac_bridge with 25 ps edges
into the two-inverter driver) then stopped with "Timestep too small" at
maximum steps of 10 and 20 ps at tt, and at 5 ps at ff (-40 C) after 38 ns,
each time naming a node of the driver. A 25 ps pulse source into the same
inverters, with no XSPICE device in the deck, failed in the same way at
20 ps at ff. The failure therefore comes from the ASAP7 transistor models
when a long step crosses an input edge, not from d_cosim or the bridges.

The bench now limits the step to 2 ps. The small deck then ran 400 ns of
bridge edges at ff with steps of 2 and 2.5 ps, and the whole bench passed at
tt, ss and ff. A deck that places mash11_cosim must keep its maximum step at
2.5 ps or less.
