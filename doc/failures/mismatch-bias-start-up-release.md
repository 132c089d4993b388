# Start-up device left on at one seed

At seed 12 at tt (run mm-mismatch-tt, schematic) the bias started, but
kick stayed at 0.41 V, above half the supply, so the start-up device was
never released. That seed's offsets put vn at 0.26 V against 0.34 V
without offsets, and raised the threshold of the 2-fin sense device by
15 mV, so the sense device no longer outran the 1 um pull-up. The seed
failed the bias row for this and for its pump reference (+49%). At ss the
same seed released, and no other seed at tt or ss held kick above 0.1 V.

With the sense device widened to 8 fins on a patched copy (run
mm-startfix-tt, bias runs of the 20 seeds at tt), kick at seed 12 fell to
0.30 V, below the limit, while vn fell to 0.22 V, and the pump reference
moved only from +49.0% to +47.9%. Every other seed kept its verdict, so
bias_failures still read 17 for the reference and vset windows. The
schematic is unchanged, because the wider sense device leaves kick within
50 mV of the limit at that seed and does not move the row.

Attempt 1 of the note "Pump reference and vset spread under threshold
offsets" tried, on a trial copy, a fix that acts on the cause rather than
on the margin.
Seed 12 lowered vn because three offsets in the beta-multiplier core pulled
its current down together (Nmn1 +17.6 mV, Nmn2 -24.8 mV, Nmp2 +20.1 mV). The
core was built of 1-fin units at the same total size (Nmn1 2 units, Nmn2
16, Nmp1 and Nmp2 4 each), so that each device carries the mean of its
units' offsets. The start-up pull-up had a 2 um gate, which halves its
current, and the sense device 4 fins. At seed 12 vn then stayed at
0.30 V against 0.34 V without offsets, and in run bm-a1-tt (20 seeds at tt,
schematic) kick was at most 5 mV at every seed, seed 12 included, against
the limit of half the supply. The pump reference of that seed moved to
+5.9%.
