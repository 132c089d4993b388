# Up current above down current at fast, hot and low supply

At ff, 125 C and 0.665 V, a corner crossing outside the rows' three
corners, the pump testbench read an up and down mismatch of 2.15% against
the 2% limit of pump_mismatch (run cross-pump-ff-hot-low, schematic). The
worst point is trim 0 at the bottom of the control window (vctrl 0.239 V),
where the up current is 13.76 uA and the down current 13.46 uA. Compliance
stayed at 0.77%. The other three crossings met the row, at 1.42% (slow and
cold), 1.51% (passives 20% high on fast transistors) and 1.52% (passives
20% low on slow transistors).

The mismatch has two parts. Over the window it falls by about 2.2 points
at every condition, because each leg's self-cascode keeps some output
conductance and the up and down legs see their drain voltages move in
opposite directions with vctrl. Its centre moves with temperature, because
the feeder legs and the PMOS reference hold their drains at pgate while the
pump legs sit at vctrl. The following table gives the mismatch at trim 0
at the two ends and the middle of the window (DC scratch runs of the pump
cell with the bench's bias and loads, which agree with the pump testbench
to 0.001 points, schematic).

| condition | 0.36 vdd (%) | 0.5 vdd (%) | 0.64 vdd (%) |
| --- | --- | --- | --- |
| tt, 0.700 V, 25 C | +1.08 | +0.07 | −0.95 |
| ss, 0.665 V, 125 C | +1.87 | +0.88 | −0.10 |
| ff, 0.735 V, −40 C | +1.16 | −0.00 | −1.27 |
| ss, 0.665 V, −40 C | +0.34 | −0.51 | −1.42 |
| ff, 0.665 V, 125 C | +2.15 | +1.04 | −0.06 |
| ff, 0.735 V, −40 C, passives +20% | +1.36 | +0.16 | −1.13 |
| ss, 0.665 V, 125 C, passives −20% | +1.51 | +0.50 | −0.51 |

The one-fin shortfall of the base feeder leg centred the spread at tt, so
the hot conditions sit at the upper limit and the cold ones 0.6 points
inside the lower one. The spread from the most positive to the most
negative point is 3.6 points, which fits inside the row's 4 points only
when it is centred.

## Mend studied

A larger upper device in the PMOS reference (Npref_cas, 272 fins in place
of 256 over the same 128 at l=160n) lowers the up current by about 0.37%
against the down current at every condition, and centres the spread. In
the same DC scratch runs, each 8 fins moved the mismatch by about 0.2
points, and 272 fins gave a worst of +1.77% (ff, 0.665 V, 125 C) and
−1.78% (ss, 0.665 V, −40 C).
