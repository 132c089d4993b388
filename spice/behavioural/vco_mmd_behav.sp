* ============================================================================
* vco_mmd_behav.sp          ring and divider stand-in in the phase domain
* ============================================================================

* The ring law is that of vco_behav. Its phase is integrated already divided
* by the modulus, so out carries only the divided clock and no ring waveform
* is simulated. A count edge falls where the ring completes a period of the
* divider, and out rises delay after it. cnt8 is held low.
.subckt vco_mmd_behav vctrl band4 band3 band2 band1 band0 p4 p3 p2 p1 p0 ext
+ out cnt8 vdd vss
+ f0=7.5g v0=0.35 kvf=0.45 kq=0 fit_band=6 bank0=15 delay=50p sharpness=70

* band code
bband   band   vss  V = (V(band4, vss) > 0.5*V(vdd, vss) ? 16 : 0)
+                     + (V(band3, vss) > 0.5*V(vdd, vss) ? 8 : 0)
+                     + (V(band2, vss) > 0.5*V(vdd, vss) ? 4 : 0)
+                     + (V(band1, vss) > 0.5*V(vdd, vss) ? 2 : 0)
+                     + (V(band0, vss) > 0.5*V(vdd, vss) ? 1 : 0)

* ring frequency in GHz
bclamp  clamp  vss  V = min(max(V(vctrl, vss), 0), V(vdd, vss))
bfreq   freq   vss  V = {f0/1e9} * (1 + {kvf} * (V(clamp) - {v0})
+                     + {kq} * (V(clamp) - {v0})^2)
+                     * ({bank0} + {fit_band}) / ({bank0} + V(band))

* ----------------------------------------------------------------------------
* Modulus register
* ----------------------------------------------------------------------------
* Two stages clocked by the count edge, so that the word presented after
* edge k sets the period from edge k+2 to edge k+3, as in the divider. Both
* stages load the pins while init is high at the start, because the loop
* would otherwise begin with two periods of modulus 16.

vinit   initv  vss  pwl(0 {vdd} 2p {vdd} 3p 0)
ainit   [initv] [init]                                vco_mmd_adc
aword   [p4 p3 p2 p1 p0 ext]  [w4 w3 w2 w1 w0 wx]     vco_mmd_adc
aclock  [countv] [count]                                vco_mmd_adc

aset4   [init w4]   s4   vco_mmd_and
aset3   [init w3]   s3   vco_mmd_and
aset2   [init w2]   s2   vco_mmd_and
aset1   [init w1]   s1   vco_mmd_and
aset0   [init w0]   s0   vco_mmd_and
asetx   [init wx]   sx   vco_mmd_and
aclr4   [init ~w4]  r4   vco_mmd_and
aclr3   [init ~w3]  r3   vco_mmd_and
aclr2   [init ~w2]  r2   vco_mmd_and
aclr1   [init ~w1]  r1   vco_mmd_and
aclr0   [init ~w0]  r0   vco_mmd_and
aclrx   [init ~wx]  rx   vco_mmd_and

afirst4  w4  count  s4  r4  a4  null  vco_mmd_dff
afirst3  w3  count  s3  r3  a3  null  vco_mmd_dff
afirst2  w2  count  s2  r2  a2  null  vco_mmd_dff
afirst1  w1  count  s1  r1  a1  null  vco_mmd_dff
afirst0  w0  count  s0  r0  a0  null  vco_mmd_dff
afirstx  wx  count  sx  rx  ax  null  vco_mmd_dff
anext4   a4  count  s4  r4  q4  null  vco_mmd_dff
anext3   a3  count  s3  r3  q3  null  vco_mmd_dff
anext2   a2  count  s2  r2  q2  null  vco_mmd_dff
anext1   a1  count  s1  r1  q1  null  vco_mmd_dff
anext0   a0  count  s0  r0  q0  null  vco_mmd_dff
anextx   ax  count  sx  rx  qx  null  vco_mmd_dff

adac    [q4 q3 q2 q1 q0 qx]  [m4 m3 m2 m1 m0 mx]  vco_mmd_dac

* modulus, 16 + p3..p0 with ext low, 32 + p4..p0 with ext high
bmod    modulus  vss  V = 16 + (16 * V(mx) + 16 * V(m4) * V(mx) / V(vdd, vss)
+                         + 8 * V(m3) + 4 * V(m2) + 2 * V(m1) + V(m0)) / V(vdd, vss)

* ----------------------------------------------------------------------------
* Divided phase and edges
* ----------------------------------------------------------------------------
* The phase starts 0.05 of a period before a count edge, so that the first
* edge is a clean one.

brate   rate   vss  V = V(freq) / V(modulus)
aphase  rate   phase  vco_mmd_integrator
.model  vco_mmd_integrator int (in_offset=0 gain=1e9 out_lower_limit=-1e12
+                           out_upper_limit=1e12 limit_range=1e-9 out_ic=-0.05)

bcount  countv vss  V = 0.5 * V(vdd, vss) * (1 + tanh({sharpness} * sin(2*pi*V(phase))))
bout    outi   vss  V = 0.5 * V(vdd, vss) * (1 + tanh({sharpness}
+                         * sin(2*pi*(V(phase) - V(rate) * {delay*1e9}))))
rout    outi   out  {200*rfactor}        $ about a two-fin driver into the PFD
rcnt8   cnt8   vss  {1k*rfactor}         $ holds cnt8 low, no counter runs
cout    out    vss  {cwire}              $ wire load
cctrl   vctrl  vss  {cwire}              $ wire load

* The sharpness of 70 gives edges of about 20 ps at 250 MHz.
.model vco_mmd_adc  adc_bridge (in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01}
+                           rise_delay=1e-12 fall_delay=1e-12)
.model vco_mmd_and  d_and      (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model vco_mmd_dff  d_dff      (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+                           ic=0 rise_delay=1e-12 fall_delay=1e-12
+                           data_load=1e-15 clk_load=1e-15 set_load=1e-15
+                           reset_load=1e-15)
.model vco_mmd_dac  dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                           input_load=1e-15 t_rise=1e-12 t_fall=1e-12)

.ends vco_mmd_behav
