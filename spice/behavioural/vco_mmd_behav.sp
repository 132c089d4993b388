* ============================================================================
* vco_mmd_behav.sp          ring and divider stand-in in the phase domain
* ============================================================================

* The ring phase is integrated in ring cycles from the ring law, so out
* carries only the divided clock and no ring waveform is simulated. A count
* edge falls where the ring phase reaches the sum of the moduli so far, and
* out rises delay after it. While rst is high the ring phase is pulled to
* zero and the sum to the held modulus, with out high, so the first edge
* after release comes N ring periods plus delay later. cnt8 is held low.
.subckt vco_mmd_behav vctrl band4 band3 band2 band1 band0 p4 p3 p2 p1 p0 ext rst
+ out cnt8 vdd vss
+ f0=7.5g v0=0.35 kvf=0.45 kq=0 fit_band=7 bank0=15 delay=70p
+ sharpness=70 focus=2e4 hold_rate=20 count_limit=1 snap_rate=1 add_width=6p
+ add_rate=2000 track_rate=50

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
* Modulus registers
* ----------------------------------------------------------------------------
* p passes one register and is read at the count edge that starts the
* period, and ext passes two registers, so the word presented after edge k
* sets the period from edge k+2 to edge k+3, as in the divider. The
* registers are clocked by the count edge, delay ahead of out, which makes
* no difference to a word that the logic changes after out. While rst is
* high every register loads the pins. The count is read with no undefined
* band, because an undefined count held the gate below at half rail, and
* the gate held the count there.

aword   [p4 p3 p2 p1 p0 ext rst]  [w4 w3 w2 w1 w0 wx load]  vco_mmd_adc
aclock  [countv]                  [count]                   vco_mmd_clock

aset4   [load w4]   s4   vco_mmd_and
aset3   [load w3]   s3   vco_mmd_and
aset2   [load w2]   s2   vco_mmd_and
aset1   [load w1]   s1   vco_mmd_and
aset0   [load w0]   s0   vco_mmd_and
asetx   [load wx]   sx   vco_mmd_and
aclr4   [load ~w4]  r4   vco_mmd_and
aclr3   [load ~w3]  r3   vco_mmd_and
aclr2   [load ~w2]  r2   vco_mmd_and
aclr1   [load ~w1]  r1   vco_mmd_and
aclr0   [load ~w0]  r0   vco_mmd_and
aclrx   [load ~wx]  rx   vco_mmd_and

areg4   w4    count  s4  r4  preg4   null  vco_mmd_dff
areg3   w3    count  s3  r3  preg3   null  vco_mmd_dff
areg2   w2    count  s2  r2  preg2   null  vco_mmd_dff
areg1   w1    count  s1  r1  preg1   null  vco_mmd_dff
areg0   w0    count  s0  r0  preg0   null  vco_mmd_dff
aextmid wx    count  sx  rx  extmid  null  vco_mmd_dff
aread4  preg4 count  s4  r4  m4      null  vco_mmd_dff
aread3  preg3 count  s3  r3  m3      null  vco_mmd_dff
aread2  preg2 count  s2  r2  m2      null  vco_mmd_dff
aread1  preg1 count  s1  r1  m1      null  vco_mmd_dff
aread0  preg0 count  s0  r0  m0      null  vco_mmd_dff
aextreg extmid count sx  rx  mx      null  vco_mmd_dff

adac    [m4 m3 m2 m1 m0 mx]  [v4 v3 v2 v1 v0 vx]  vco_mmd_dac

* modulus, 16 + p3..p0 with ext low, 32 + p4..p0 with ext high
bmod    modulus  vss  V = 16 + (16 * V(vx) + 16 * V(v4) * V(vx) / V(vdd, vss)
+                         + 8 * V(v3) + 4 * V(v2) + 2 * V(v1) + V(v0)) / V(vdd, vss)

* ----------------------------------------------------------------------------
* Ring phase and the sum of the moduli
* ----------------------------------------------------------------------------
* Each count edge opens a gate, and inside it a pulse of add_width pulls the
* sum to the held sum plus the new modulus, once the registers have taken
* it 2 ps after the count edge. The held sum follows the sum, rounded to a
* whole number, while the gate is closed. The sum is read rounded too, so
* each period holds exactly its modulus in ring cycles, whatever the pulse's
* shape and the registers' delay.

bramp   ramp   vss  V = min(max(V(rst, vss) / V(vdd, vss) * 2.5 - 0.75, 0), 1)
bhold   hold   vss  V = V(ramp)^2 * (3 - 2 * V(ramp))
bturn   turn   vss  V = V(freq) * (1 - V(hold)) - {hold_rate} * V(hold) * V(ring)
aring   turn   ring   vco_mmd_integrator

agate1  count  gate1  vco_mmd_gate_start
agate2  count  gate2  vco_mmd_gate_end
aadd1   count  add1   vco_mmd_add_start
aadd2   count  add2   vco_mmd_add_end
agate   [gate1 ~gate2]  gate  vco_mmd_and
aadd    [add1 ~add2]    add   vco_mmd_and
apulse  [gate add]  [gatev addv]  vco_mmd_dac

* Each capacitor of 1 nF takes a current in A that is its node's slope in
* volts per ns.
bgrow   vss    sum  I = (1 - V(hold)) * ({add_rate} * V(addv) / V(vdd, vss)
+                     * (floor(V(held) + 0.5) + V(modulus) - V(sum))
+                     + {snap_rate} * (floor(V(sum) + 0.5) - V(sum)))
+                     - {hold_rate} * V(hold) * (V(sum) - V(modulus))
csum    sum    vss  1n
btrack  vss    held I = {track_rate} * (1 - V(gatev) / V(vdd, vss)) * (floor(V(sum) + 0.5) - V(held))
cheld   held   vss  1n
bexcess excess vss  V = V(ring) - floor(V(sum) + 0.5)

* ----------------------------------------------------------------------------
* Divided phase and edges
* ----------------------------------------------------------------------------
* cycle runs from -1 to 0 over each period, and psi follows it by the delay.
* While rst is high, out and the count are held high. Until the first half
* period after release, both are clamped at -0.95, so that they stay high
* and rise only at the next whole period. During the gate the count is held
* high, out low and the step limiter off, while the sum steps through the
* modulus, because each step of the rounded sum moves them abruptly.

brate   rate   vss  V = V(freq) / V(modulus)
bfirst  first  vss  V = V(ring) < 0.5 * V(modulus) ? 1 : 0
bcycle  cycle  vss  V = V(excess) / V(modulus) + V(first) * max(-0.95 - V(excess) / V(modulus), 0)
bpsi    psi    vss  V = V(excess) / V(modulus) - V(rate) * {delay*1e9}
+                     + V(first) * max(-0.95 - V(excess) / V(modulus) + V(rate) * {delay*1e9}, 0)
bcount  countv vss  V = V(vdd, vss) * (V(hold) + (1 - V(hold))
+                     * max(0.5 * (1 + tanh({sharpness} * sin(2*pi*V(cycle)))), V(gatev) / V(vdd, vss)))
bout    outi   vss  V = V(vdd, vss) * (V(hold) + (1 - V(hold)) * (1 - V(gatev) / V(vdd, vss)) * 0.5
+                     * (1 + tanh({sharpness} * sin(2*pi*V(psi)))))
rout    outi   out  {200*rfactor}        $ about a two-fin driver into the PFD
rcnt8   cnt8   vss  {1k*rfactor}         $ holds cnt8 low, no counter runs
cout    out    vss  {cwire}              $ wire load
cctrl   vctrl  vss  {cwire}              $ wire load

* The charge on climit is of no use to the circuit. Its truncation error
* holds the time step near a picosecond across each count edge, where the
* modulus changes, and each rising edge of out, where the detector reads it,
* and near 10 ps across a wider span around them and the falling edge of
* out, since no breakpoint marks them. Larger steps into an edge of out stop
* the detector's transistors with a time step too small. A late count edge
* changes no period, which the sum sets, so count_limit=0 drops the count
* edge terms and their time points. The last term holds the step near a
* picosecond through each add pulse, because the sum's own truncation error
* is judged against its whole value, thousands of cycles, and a step of
* several picoseconds let the trapezoidal rule ring and round the sum one
* cycle short.
blimit  limit  vss  V = (1 - V(hold)) * ((1 - V(gatev) / V(vdd, vss)) * (exp({focus} * (cos(2*pi*V(psi)) - 1))
+                     + {count_limit} * exp({focus} * (cos(2*pi*V(cycle)) - 1))
+                     + exp({focus/64} * (cos(4*pi*V(psi)) - 1))
+                     + {count_limit} * exp({focus/64} * (cos(2*pi*V(cycle)) - 1)))
+                     + V(addv) / V(vdd, vss) * (V(sum) - floor(V(held) + 0.5)) / V(modulus))
climit  limit  vss  {1p*cfactor}

.model vco_mmd_integrator int (in_offset=0 gain=1e9 out_lower_limit=-1e12
+                              out_upper_limit=1e12 limit_range=1e-9 out_ic=0)
.model vco_mmd_adc  adc_bridge (in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01}
+                               rise_delay=1e-12 fall_delay=1e-12)
.model vco_mmd_clock adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+                               rise_delay=1e-12 fall_delay=1e-12)
.model vco_mmd_and  d_and      (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model vco_mmd_gate_start d_buffer (rise_delay=2e-12 fall_delay=2e-12 input_load=1e-15)
.model vco_mmd_gate_end   d_buffer (rise_delay={4e-12 + add_width} fall_delay={4e-12 + add_width}
+                                   input_load=1e-15)
.model vco_mmd_add_start  d_buffer (rise_delay=3e-12 fall_delay=3e-12 input_load=1e-15)
.model vco_mmd_add_end    d_buffer (rise_delay={3e-12 + add_width} fall_delay={3e-12 + add_width}
+                                   input_load=1e-15)
.model vco_mmd_dff  d_dff      (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+                               ic=0 rise_delay=1e-12 fall_delay=1e-12
+                               data_load=1e-15 clk_load=1e-15 set_load=1e-15
+                               reset_load=1e-15)
.model vco_mmd_dac  dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                               input_load=1e-15 t_rise=1e-12 t_fall=1e-12)

.ends vco_mmd_behav
