# Detector and pump showed a static offset of about 2.5 ps

The first detector drove the PMOS switches (24 fins) and the NMOS switches (16
fins) from equal drivers, and the complementary outputs came from an inverter
path and a pass-gate path of unequal delay. The up pulse then reached the pump
with a different shape from the down pulse. At zero offset the net charge per
cycle was +0.059 fC at ss and -0.045 fC at ff (scratch transients of the
schematic), about +2.5 and -2 ps, so at ss an offset of -2 ps still gave
charge of the wrong sign.

The pump now carries dummy gates that give up, upb, dn and dnb the same load.
The inverter in each output path has two fins against a one-fin pass gate, so
both paths have nearly the same delay. The up drivers pull down harder and the
down drivers pull up harder, so each switch pair turns on before it turns off.
The pfd bench then found a static offset of -0.04 ps (tt), -0.58 ps (ss) and
+0.51 ps (ff) on the schematic, and a dead zone of 0.5 to 1 ps.
