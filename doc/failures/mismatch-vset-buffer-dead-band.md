# vset buffer swung with its output devices both off

With a threshold offset of 15 mV sigma on every transistor, vset swung
by 113 to 157 mV in its tap windows at seeds 5, 12, 14, 15 and 17 at tt
(run bm-a1-tt, schematic, with the pump reference of attempt 1 in the
note "Pump reference and vset spread under threshold offsets"). The
buffer then had two amplifiers, an NMOS half that drove pgate and so
Nout_p, and a PMOS half that drove ngate and so Nout_n, each closing
its own loop on vset. Their offsets differ, so the two halves want vset
at two different voltages. The operating points of these seeds at tap 4
(screen bm-dc/a1c-tt) put pgate within 70 mV of vdd and ngate within 80
mV of ground, so both output devices were cut off and vset was held by
no loop between the two targets. At the seeds where the halves disagreed
the other way, both devices were driven hard against each other (pgate
0.38 V and ngate 0.33 V at seed 4). vset then lay between the two targets
wherever the two devices balanced, which made the tap error larger than
either half's offset (25.9 mV rms at the middle tap over the 20 seeds in
the same screen).

In a trial copy of the bias schematic the PMOS half was removed, and ngate
followed pgate one Vgs lower through an 8-fin follower (Nlevel) with a
4-fin sink from vn (Nlevel_sink, about 10 uA). One loop then set vset,
and the follower set the quiescent current of the output devices at 65
uA at tt (screen bm-dc/s1-tt). The NMOS half alone covered the window,
because its shifted pair served the lower taps. The Miller capacitor on
pgate stayed, and the one on ngate was dropped, because ngate was then
driven from a low impedance. Without offsets the tap errors at taps 0,
4 and 8 at tt moved from -0.1, +0.3 and +0.8 mV to -0.6, -0.6 and -1.0
mV against the ladder (nominal runs of bm-a1-tt and bm-a3-tt). With the
unit arrays of attempt 3, the middle tap's shift fell to 5.6 mV rms over
the 20 seeds (screen bm-dc/a3-tt), and in run bm-a3-tt (seeds 0 to 14
at tt, schematic) vset swung by under 0.01 mV at every seed, seeds 5,
12 and 14 included, as at seeds 15 and 17 in run bm-a3-tt-s1517. The
preset settling into C1 has not been run with the single loop, and the
schematic keeps the two halves until it has.
