# Static offset grew with the junction areas and moves over the window

With junction areas on every device, the pfd bench of the time missed two rows
(runs pfdbias-pfd0-tt and -ss, schematic). It read a dead zone of 2 ps at tt
and 10 ps at ss, and at ss one first comparison of the wrong sign at -2 ps.
Neither was a dead zone. The static offset had grown from -0.04 and -0.58 ps
to -1.54 and -2.92 ps at vdd/2, and the bench counted every offset between it
and zero as a wrong sign.

The offset also moves over the control window. The replica amplifier holds
dump 2.1 mV above vctrl at tap 0 and 2.3 mV below it at tap 8 (DC run of the
pump at tt, scratch), because its two stages have little gain and their
mirrors see unequal drain voltages at the ends of the window. Each switch
pair's common node moves by that difference when the current is steered, and
the junction capacitance of the 256-fin and 312-fin cascodes on those nodes
(about 5 fF each) turns it into about 20 aC a cycle. With dump held to vctrl
by an ideal source in a scratch run of the bench deck, the offset at tt was
-1.66 ps at tap 0 and -1.17 ps at tap 8, against -4.17 and +0.12 ps with the
amplifier. Self-cascodes in the amplifier's mirrors and pairs took only about
a third off the dump offset in the same DC run.

The pfd bench now states the dead zone and the static offset apart at taps 0,
4 and 8, with the divider's own high and low times. The dead zone is 0.5 ps
or less at every corner, and the static offset is at most 7.83 ps (ss, tap 0)
against the 10 ps of its own row (runs pfdbias-pfd4-tt, -ss and -ff,
schematic). The circuit is unchanged.
