* ============================================================================
* vco_behav.sp              phase-integrating ring stand-in with band bank
* ============================================================================

* f0 is the frequency at v0 in band fit_band, and kvf and kq give the shape
* in vctrl. Other bands scale as (bank0 + fit_band) / (bank0 + band), which is
* the law of a binary bank with bank0 unit steps of fixed load.
.subckt vco_behav vctrl band4 band3 band2 band1 band0 out vdd vss
+ f0=7.5g v0=0.35 kvf=0.45 kq=0 fit_band=6 bank0=15

* band code
bband   band  vss  V = (V(band4, vss) > 0.5*V(vdd, vss) ? 16 : 0)
+                    + (V(band3, vss) > 0.5*V(vdd, vss) ? 8 : 0)
+                    + (V(band2, vss) > 0.5*V(vdd, vss) ? 4 : 0)
+                    + (V(band1, vss) > 0.5*V(vdd, vss) ? 2 : 0)
+                    + (V(band0, vss) > 0.5*V(vdd, vss) ? 1 : 0)

* frequency in GHz
bclamp  clamp vss  V = min(max(V(vctrl, vss), 0), V(vdd, vss))
bfreq   freq  vss  V = {f0/1e9} * (1 + {kvf} * (V(clamp) - {v0})
+                    + {kq} * (V(clamp) - {v0})^2)
+                    * ({bank0} + {fit_band}) / ({bank0} + V(band))

* phase in cycles
aphase  freq  phase  vco_integrator
.model  vco_integrator int (in_offset=0 gain=1e9 out_lower_limit=-1e12
+                           out_upper_limit=1e12 limit_range=1e-9 out_ic=0)

* output edges
bring   ring  vss  V = 0.5 * V(vdd, vss) * (1 + tanh(4 * sin(2*pi*V(phase))) / tanh(4))
rout    ring  out    {100*rfactor}     $ about 10 ps edges into the divider and buffer
cout    out   vss    {cwire}           $ wire load
cctrl   vctrl vss    {cwire}           $ wire load

.ends vco_behav
