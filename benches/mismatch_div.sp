* ============================================================================
* mismatch_div.sp           first divider cells of one seed
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Each run sets fin and pick ahead of this file. pick 0 builds the pulse
* input at fin, and pick 1 the ring at band 0 and tap 8.

.param edge = {min(20p, 0.2/fin)}

* ----------------------------------------------------------------------------
* Front of the divider
* ----------------------------------------------------------------------------
* The first CML cell, its converter, the first TSPC cell, the control cell
* and the register bits p0 and p1 carry the instance names of the divider
* (subcircuit mmd), so that each transistor has the same offset as in the
* whole divider. With mod3 held high the TSPC cell raises mod2 in every one
* of its periods, so out rises once in each, the first cell swallows once
* in each while p0 is set, and the front divides by 4 + 2 p1 + p0.

.subckt mismatch_front in p1 p0 rst ncml mod3 mod5 ext fout3 out clk3 vdd vss
X1       in       swallow  swallowb rstd     ncml     f1       f1b      vdd      vss      div23_cml
X2       f1       f1b      clk2                                         vdd      vss      cml2cmos
X3       clk2     mod3     p1reg    vdd      rstd     clk3     mod2     vdd      vss      div23_tspc
X7       mod2     p0reg    mod5     ext      fout3    rst      rstd     swallow  swallowb modin4   out      cnt8     vdd      vss      mmd_ctrl
XR0      p0       out      p0reg    vdd      vss      mmd_dff
XR1      p1       out      p1reg    vdd      vss      mmd_dff
.ends

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The bias runs at tap 4 with en high. Its nodes start from the state that
* the same seed's bias run reached.

vsup     vdd      0        {vdd}
rc_en    vdd      en       {1k*rfactor}                  $ logic output resistance
rc_tap3  0        tap3     {1k*rfactor}                  $ logic output resistance
rc_tap2  vdd      tap2     {1k*rfactor}                  $ logic output resistance
rc_tap1  0        tap1     {1k*rfactor}                  $ logic output resistance
rc_tap0  0        tap0     {1k*rfactor}                  $ logic output resistance
xbias    en       tap3     tap2     tap1     tap0     icp_ref  ncml     vset     vdd      0        bias
rpump    icp_ref  0        {10k*rfactor}                 $ stands in for the pump input

.if (pick < 0.5)
* ----------------------------------------------------------------------------
* Pulse input
* ----------------------------------------------------------------------------
* The trapezoid is an expression of time, because a pulse source's
* breakpoints cut the step after every corner. Its edges shorten above
* 10 GHz to keep a flat top.

bsrc     src0     0        v = {vdd}*max(0, min(1, min((time*fin - floor(time*fin))/fin/edge, (0.5/fin + edge - (time*fin - floor(time*fin))/fin)/edge)))
rsrc     src0     src      {100*rfactor}                 $ source impedance
Ntapp    tap      src      vdd      vdd      pmos_lvt l=20n nfin=4   $ sized as the ring tap
Ntapn    tap      src      0        0        nmos_lvt l=20n nfin=4   $ sized as the ring tap
Nbufp    bufin    tap      vdd      vdd      pmos_lvt l=20n nfin=2   $ output buffer first stage
Nbufn    bufin    tap      0        0        nmos_lvt l=20n nfin=2   $ output buffer first stage
rtap     tap      in       {10*rfactor}                  $ wire to the divider
Csrc     src      0        {cwire}
Ctap     tap      0        {cwire}
Cbuf     bufin    0        {cwire}

.else
* ----------------------------------------------------------------------------
* Ring at its fastest band and tap
* ----------------------------------------------------------------------------

vring    vring    0        {vdd}
xvco     vctrl    band4    band3    band2    band1    band0    ring     vring    0        vco
vtap8    vtap8    0        {0.64*vdd}
rctrl    vtap8    vctrl    {6.4k*rfactor}                $ filter series resistor
cctrl    vctrl    0        {2.7p*cfactor}                $ filter shunt capacitor
rband4   band4    0        {1k*rfactor}                  $ band 0 from the logic
rband3   band3    0        {1k*rfactor}                  $ band 0 from the logic
rband2   band2    0        {1k*rfactor}                  $ band 0 from the logic
rband1   band1    0        {1k*rfactor}                  $ band 0 from the logic
rband0   band0    0        {1k*rfactor}                  $ band 0 from the logic
Xbuf     ring     clk      vdd      0        buf
Cclk     clk      0        {50f*cfactor}                 $ tile clock load
rring    ring     in       {10*rfactor}                  $ wire to the divider
Cring    ring     0        {cwire}
Cb4      band4    0        {cwire}
Cb3      band3    0        {cwire}
Cb2      band2    0        {cwire}
Cb1      band1    0        {cwire}
Cb0      band0    0        {cwire}

.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0 v(vctrl)={0.64*vdd}
.endif

* ----------------------------------------------------------------------------
* Front and its loads
* ----------------------------------------------------------------------------
* Each run writes the sources src_p1, src_p0 and src_rst. The later cells
* are replaced by their inputs: the second TSPC cell's clock on clk3, and
* the other five register bits' clocks and the detector input on out.

xmmd     in       p1       p0       rst      ncml     mod3     low      low      low      out      clk3     vdd      0        mismatch_front
rc_p1    src_p1   p1       {1k*rfactor}                  $ logic output resistance
rc_p0    src_p0   p0       {1k*rfactor}                  $ logic output resistance
rc_rst   src_rst  rst      {1k*rfactor}                  $ logic output resistance
rc_mod3  vdd      mod3     {1k*rfactor}                  $ second TSPC cell's request, held
rc_low   0        low      {1k*rfactor}                  $ later cells held
Noutp    outload  out      vdd      vdd      pmos_lvt l=20n nfin=17  $ five register clocks and the detector
Noutn    outload  out      0        0        nmos_lvt l=20n nfin=17  $ five register clocks and the detector
Nclk3p   clk3load clk3     vdd      vdd      pmos_lvt l=20n nfin=12  $ second TSPC cell's clock
Nclk3n   clk3load clk3     0        0        nmos_lvt l=20n nfin=12  $ second TSPC cell's clock

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cin      in       0        {cwire}
Cncml    ncml     0        {2f*cfactor}                  $ tail bias line, as in the divider testbench
Cen      en       0        {cwire}
Ctap3    tap3     0        {cwire}
Ctap2    tap2     0        {cwire}
Ctap1    tap1     0        {cwire}
Ctap0    tap0     0        {cwire}
Cicp     icp_ref  0        {cwire}
Cvset    vset     0        {cwire}
Cp1      p1       0        {cwire}
Cp0      p0       0        {cwire}
Crst     rst      0        {cwire}
Cmod3    mod3     0        {cwire}
Clow     low      0        {cwire}
Coutload outload  0        {cwire}
Cclk3    clk3load 0        {cwire}
