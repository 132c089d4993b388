* ============================================================================
* mmd_behav.sp              modulus divider stand-in as a down counter
* ============================================================================

* The counter runs from N down to 1 and then loads N again, so out is bit 4
* (or bit 5 with ext) of the count and rises once a period, at the load,
* delay after the input crossing. cnt8 is the input divided by 8, which is
* the third cell's output in count mode only. While rst is high every input
* edge loads N, which holds the state just after an output edge with out and
* cnt8 high, so the first edge after release comes N input edges later. The
* release takes effect 30 ps after the rst crossing, as in the transistor
* divider, so an input edge just ahead of it is never counted.
.subckt mmd_behav in p4 p3 p2 p1 p0 ext rst ncml out cnt8 vdd vss
+ delay=30p release=30p

* input sampling
aclock  [in]                  [clock]                   mmd_adc
amod    [p4 p3 p2 p1 p0 ext]  [m4 m3 m2 m1 m0 mext]     mmd_adc
areset  [rst]                 [held]                    mmd_adc_rst

* modulus N
amod4   [m4 ~mext]  n4  mmd_or

* borrow chain and decrement
ab2     [~q0 ~q1]  b2   mmd_and
ab3     [b2 ~q2]   b3   mmd_and
ab4     [b3 ~q3]   b4   mmd_and
ab5     [b4 ~q4]   b5   mmd_and
ad1     [q1 ~q0]   d1   mmd_xor
ad2     [q2 b2]    d2   mmd_xor
ad3     [q3 b3]    d3   mmd_xor
ad4     [q4 b4]    d4   mmd_xor
ad5     [q5 b5]    d5   mmd_xor

* terminal count, or held
aterm   [q0 ~q1 ~q2 ~q3 ~q4 ~q5]  term  mmd_and
aload   [term held]               load  mmd_or

* load or count
al0     [load m0]      l0   mmd_and
al1     [load m1]      l1   mmd_and
al2     [load m2]      l2   mmd_and
al3     [load m3]      l3   mmd_and
al4     [load n4]      l4   mmd_and
al5     [load mext]    l5   mmd_and
ac0     [~load ~q0]    c0   mmd_and
ac1     [~load d1]     c1   mmd_and
ac2     [~load d2]     c2   mmd_and
ac3     [~load d3]     c3   mmd_and
ac4     [~load d4]     c4   mmd_and
ac5     [~load d5]     c5   mmd_and
ax0     [l0 c0]        x0   mmd_or
ax1     [l1 c1]        x1   mmd_or
ax2     [l2 c2]        x2   mmd_or
ax3     [l3 c3]        x3   mmd_or
ax4     [l4 c4]        x4   mmd_or
ax5     [l5 c5]        x5   mmd_or

* state, starting at 1 so that the first edge loads N
aq0     x0  clock  null  null  q0  null  mmd_dff_one
aq1     x1  clock  null  null  q1  null  mmd_dff
aq2     x2  clock  null  null  q2  null  mmd_dff
aq3     x3  clock  null  null  q3  null  mmd_dff
aq4     x4  clock  null  null  q4  null  mmd_dff
aq5     x5  clock  null  null  q5  null  mmd_dff

* outputs
aselhi  [q5 mext]      selhi  mmd_and
asello  [q4 ~mext]     sello  mmd_and
aout    [selhi sello]  dout   mmd_or
aarm    term  ~clock  null  null  armed  null  mmd_dff
acnt8   clock          dcnt8  mmd_div8
acnthi  [dcnt8 held]   dcnt8h  mmd_or
adac    [dout armed dcnt8h]  [outd armd cnt8i]  mmd_dac

* The rising edge of out is taken from the input crossing itself, gated by
* the count, because an XSPICE bridge lands up to a time step late and that
* would read as several ppm of lock error. armed is clocked on the falling
* input edge, so the gate opens while the input is low.
bedge   edge   vss   V = 2 * max(V(outd, vss), V(armd, vss) / V(vdd, vss) * V(in, vss))
redge   edge   line  {50*rfactor}       $ matched, so the line halves the edge
tdelay  line   vss   far  vss  z0={50*rfactor} td={delay}
rfar    far    vss   {50*rfactor}       $ matched to the delay line
bout    outi   vss   V = V(far, vss)
rout    outi   out   {200*rfactor}      $ about a two-fin driver into the PFD
rcnt8   cnt8i  cnt8  {200*rfactor}      $ about a two-fin driver into the counter
cin     in     vss   {cwire}            $ wire load
cout    out    vss   {cwire}            $ wire load
ccnt8   cnt8   vss   {cwire}            $ wire load

.model mmd_adc     adc_bridge (in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01}
+                              rise_delay=1e-12 fall_delay=1e-12)
.model mmd_adc_rst adc_bridge (in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01}
+                              rise_delay=1e-12 fall_delay={release})
.model mmd_and     d_and      (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model mmd_or      d_or       (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model mmd_xor     d_xor      (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model mmd_dff     d_dff      (clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12
+                              ic=0 rise_delay=1e-12 fall_delay=1e-12
+                              data_load=1e-15 clk_load=1e-15 set_load=1e-15
+                              reset_load=1e-15)
.model mmd_dff_one d_dff      (clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12
+                              ic=1 rise_delay=1e-12 fall_delay=1e-12
+                              data_load=1e-15 clk_load=1e-15 set_load=1e-15
+                              reset_load=1e-15)
.model mmd_div8    d_fdiv     (div_factor=8 high_cycles=4 i_count=0
+                              rise_delay=2e-12 fall_delay=2e-12)
.model mmd_dac     dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                              input_load=1e-15 t_rise=5e-12 t_fall=5e-12)

.ends mmd_behav
