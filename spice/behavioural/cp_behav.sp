* ============================================================================
* cp_behav.sp               charge pump stand-in from B-sources
* ============================================================================

.subckt cp_behav up upb dn dnb vctrl icp_ref trim3 trim2 trim1 trim0 en vdd vss

* reference input
vsense  icp_ref  iref  0
riref   iref     vss   {10k*rfactor}     $ about 0.23 V at 23 uA, as a diode load
ciref   iref     vss   {cwire}           $ wire load

* trimmed current, 1 V per microampere
bicp    icp  vss  V = 1e6 * i(vsense) / 32 * (24
+                     + (V(trim3, vss) > 0.5*V(vdd, vss) ? 8 : 0)
+                     + (V(trim2, vss) > 0.5*V(vdd, vss) ? 4 : 0)
+                     + (V(trim1, vss) > 0.5*V(vdd, vss) ? 2 : 0)
+                     + (V(trim0, vss) > 0.5*V(vdd, vss) ? 1 : 0))
+                     * (V(en, vss) > 0.5*V(vdd, vss) ? 1 : 0)

* switched currents
* The output current fades within about 50 mV of either rail, which stands in
* for the compliance of the transistor pump.
bup     vdd    vctrl  I = 1e-6 * V(icp) * 0.5 * (1 + tanh(V(up, upb) / 0.05))
+                         * tanh(max(V(vdd, vctrl), 0) / 0.05)
bdn     vctrl  vss    I = 1e-6 * V(icp) * 0.5 * (1 + tanh(V(dn, dnb) / 0.05))
+                         * tanh(max(V(vctrl, vss), 0) / 0.05)
cvctrl  vctrl  vss    {cwire}            $ wire load

.ends cp_behav
