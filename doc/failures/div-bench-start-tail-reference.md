# Divider testbench start with the CML tail on the pump reference

With the CML tail on the pump reference, the divider and first-cell
testbenches first started the reference amplifier's nodes (ref_gate,
ref_mirror, ref_tail and vsense) at their settled levels. The supply ramp
of 200 ps lifts ref_gate by about 0.28 V through the gates of its three
sources, and ncml dips while Ncml_src is off. At the first release (1.5 ns)
ncml still lay up to 17 mV below its level at tt and ss and 10 mV at ff
(runs tail-div-tt, -ss and -ff, schematic). At ss with doubled wire loads
the first release, at modulus 30, came 1.51 input periods late against a
limit of 1. Every other release of those runs lay within 0.80 periods.

In the trial copy the testbenches then started ref_gate 0.886 of the supply below its level, so
that the ramp lifts it to about its level, and the first cell's filtered
tail bias 0.043 of the supply above ncml's level, because the dip drains it
through its 20 kOhm filter. The following table gives ncml and the tail
bias at the first release against their levels at 8 ns, from the divider
testbench's supply, bias and first cell alone (runs tail-probe/sweep,
schematic).

| corner | ncml (mV) | tail bias (mV) |
| --- | --- | --- |
| tt | −0.5 | −1.3 |
| ss | −1.1 | −2.5 |
| ff | 0.0 | +0.8 |
| tt, doubled wire loads | −1.8 | −4.8 |
| ss, doubled wire loads | −3.3 | −7.0 |
| ff, doubled wire loads | −0.6 | −1.3 |
| ss, 0.665 V, −40 C | −1.8 | −7.5 |
| ff, 0.665 V, 125 C | −0.3 | −0.2 |
| ss, 0.665 V, −40 C, doubled wire loads | −4.2 | −13.8 |
| ff, 0.735 V, −40 C, passives +20% | +3.8 | +28.3 |
| ss, 0.665 V, 125 C, passives −20% | −1.6 | −5.9 |

The start follows rfactor alone, as the testbenches' other starts do, so
the crossings keep larger errors. The divider testbench has not been run
with these starts. The first-cell testbench met its row at tt with them
(run tail2-div_top-tt). The mend did not go into the schematic (see the
note on the band sweep with the CML tail on the pump reference), so the
testbenches keep their starts from the beta multiplier's tail.
