* ============================================================================
* bias_behav.sp             bias and vset ladder stand-in from B-sources
* ============================================================================

.subckt bias_behav en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd vss
+ ncml_share=0.45

* enable and tap code
benable  enable  vss  V = V(en, vss) > 0.5*V(vdd, vss) ? 1 : 0
btap     tap     vss  V = min(8, (V(tap3, vss) > 0.5*V(vdd, vss) ? 8 : 0)
+                                + (V(tap2, vss) > 0.5*V(vdd, vss) ? 4 : 0)
+                                + (V(tap1, vss) > 0.5*V(vdd, vss) ? 2 : 0)
+                                + (V(tap0, vss) > 0.5*V(vdd, vss) ? 1 : 0))

* pump reference, k VDD / R
* The source fades within 50 mV of vdd, as a PMOS mirror output would.
bicp     vdd  icp_ref  I = 15u * V(vdd, vss) / 0.7 / {rfactor} * V(enable)
+                          * tanh(max(V(vdd, icp_ref), 0) / 0.05)
cicp     icp_ref  vss  {cwire}                      $ wire load

* CML tail bias
bncml    ncmli  vss  V = {ncml_share} * V(vdd, vss) * V(enable)
rncml    ncmli  ncml {1k*rfactor}                   $ bias line, not a driver
cncml    ncml   vss  {cwire}                        $ wire load

* ladder tap onto vset
bvset    vseti  vss  V = (0.36 + 0.035 * V(tap)) * V(vdd, vss) * V(enable)
rvset    vseti  vset {50*rfactor}                   $ buffer output resistance
cvset    vset   vss  {cwire}                        $ wire load

.ends bias_behav
