# Band sweep unsettled with the CML tail on the pump reference

With the CML tail reference taken from the pump reference (Ncml_src at 72
fins and l = 100 nm, gate on ref_gate), the loop testbench at tt lost its
model chain. The model testbench's band sweep found the ring periods of its
first measured band spread by 5.87e-4 within the slot, against the 5e-4 that
the slot check allows, and raised "band sweep: slot 0 periods spread by
5.87e-04, so the ring had not settled" (run tail-loop-tt, schematic). The
model testbench runs the same block runs, so its rows would fail the same
way at tt. It was not run.

The sweep deck starts the bias from its operating point with uic, while en,
the ring and the first divider cell start from zero. With either tail
source, the first step throws ref_gate to about 0.98 V and ncml to near
100 mV. Before the mend, ncml followed vp, which the beta multiplier
restores quickly. With the mend, ncml follows ref_gate, which the reference
amplifier's 2.2 uA tail pulls back across the gates of its three sources in
about 1.5 ns, and ncml stays near 50 mV until then. The first cell's
filtered tail bias is still rising by about 23 mV every 100 ps during the
first measured slot (1.34 to 1.84 ns), against about 8 mV before, and the
ring's load moves with it. The following table gives the same sweep deck
with each Ncml_src, cut at 6 ns (runs in tail-probe/diag, schematic).

| Ncml_src | ncml at 1.5 ns (mV) | tail bias at 1.5 ns (mV) | ncml settled (mV) | spread in the first measured slot |
| --- | --- | --- | --- | --- |
| 20 fins, l = 60 nm, gate on vp | 447 | 390 | 463 | 1.09e-4 |
| 72 fins, l = 100 nm, gate on ref_gate | 426 | 273 | 482 | 5.87e-4 |

Note also that the 72 fins of Ncml_src hang their gate and drain overlap on
ref_gate, so kicks on ncml now reach the pump reference's gate line.

No fix was applied. The slot check is not eased, and the loop was not
tuned. A fix has to restore the tail's recovery after a start or a kick,
for example a buffer or a separate mirror from ref_gate for the tail, or
the sweep starting the remaining nodes at their levels.
