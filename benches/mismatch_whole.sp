* ============================================================================
* mismatch_whole.sp         whole divider of one seed at 7.5 GHz
* ============================================================================

.param fin     = 7.5e9
.param release = 1.5n

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The bias runs at tap 4 with en high, and its nodes start from the state
* that the same seed's bias run reached.

vsup     vdd      0        {vdd}
rc_en    vdd      en       {1k*rfactor}                  $ logic output resistance
rc_tap3  0        tap3     {1k*rfactor}                  $ logic output resistance
rc_tap2  vdd      tap2     {1k*rfactor}                  $ logic output resistance
rc_tap1  0        tap1     {1k*rfactor}                  $ logic output resistance
rc_tap0  0        tap0     {1k*rfactor}                  $ logic output resistance
xbias    en       tap3     tap2     tap1     tap0     icp_ref  ncml     vset     vdd      0        bias
rpump    icp_ref  0        {10k*rfactor}                 $ stands in for the pump input

* ----------------------------------------------------------------------------
* Input at 7.5 GHz
* ----------------------------------------------------------------------------
* The trapezoid (20 ps edges, half a period high) is an expression of time,
* because a pulse source's breakpoints cut the step after every corner.

bsrc     src0     0        v = {vdd}*max(0, min(1, min((time*fin - floor(time*fin))/fin/20p, (0.5/fin + 20p - (time*fin - floor(time*fin))/fin)/20p)))
rsrc     src0     src      {100*rfactor}                 $ source impedance
Ntapp    tap      src      vdd      vdd      pmos_lvt l=20n nfin=4   $ sized as the ring tap
Ntapn    tap      src      0        0        nmos_lvt l=20n nfin=4   $ sized as the ring tap
Nbufp    bufin    tap      vdd      vdd      pmos_lvt l=20n nfin=2   $ output buffer first stage
Nbufn    bufin    tap      0        0        nmos_lvt l=20n nfin=2   $ output buffer first stage
rtap     tap      in       {10*rfactor}                  $ wire to the divider

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------

xmmd     in p4 p3 p2 p1 p0 ext rst ncml out cnt8 vdd 0 mmd
Npfdp    pfdin    out      vdd      vdd      pmos_lvt l=20n nfin=2   $ PFD flop input
Npfdn    pfdin    out      0        0        nmos_lvt l=20n nfin=2   $ PFD flop input
Ncntp    cntin    cnt8     vdd      vdd      pmos_lvt l=20n nfin=1   $ counter input
Ncntn    cntin    cnt8     0        0        nmos_lvt l=20n nfin=1   $ counter input

* ----------------------------------------------------------------------------
* Reset and modulus word
* ----------------------------------------------------------------------------
* rst holds the divider and the sequencer until the release. The sequencer
* then steps on each rising edge of out and sets its word 1.0 ns after it,
* as the modulator does. mismatch_sequence.txt holds the words.

vrst     rst_src  0        pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
rrst     rst_src  rst      {1k*rfactor}                  $ logic output resistance
aadc     [out rst] [dout drst] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
vzero    zero     0        0
azero    [zero] [dzero] adc
aseq     [dzero] dout drst [sext s4 s3 s2 s1 s0] sequencer
.model sequencer d_state(clk_delay=985p reset_delay=1n state_file="mismatch_sequence.txt" reset_state=0)
adac     [sext s4 s3 s2 s1 s0] [aext a4 a3 a2 a1 a0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=25p t_fall=25p)
rext     aext     ext      {1k*rfactor}                  $ logic output resistance
rp4      a4       p4       {1k*rfactor}                  $ logic output resistance
rp3      a3       p3       {1k*rfactor}                  $ logic output resistance
rp2      a2       p2       {1k*rfactor}                  $ logic output resistance
rp1      a1       p1       {1k*rfactor}                  $ logic output resistance
rp0      a0       p0       {1k*rfactor}                  $ logic output resistance

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cin      in       0        {cwire}
Csrc     src      0        {cwire}
Ctap     tap      0        {cwire}
Cbuf     bufin    0        {cwire}
Cncml    ncml     0        {2f*cfactor}                  $ tail bias line, as in the divider testbench
Cen      en       0        {cwire}
Ctap3    tap3     0        {cwire}
Ctap2    tap2     0        {cwire}
Ctap1    tap1     0        {cwire}
Ctap0    tap0     0        {cwire}
Cicp     icp_ref  0        {cwire}
Cvset    vset     0        {cwire}
Cpfd     pfdin    0        {cwire}
Ccnt     cntin    0        {cwire}
Crst     rst      0        {cwire}
Cext     ext      0        {cwire}
Cp4      p4       0        {cwire}
Cp3      p3       0        {cwire}
Cp2      p2       0        {cwire}
Cp1      p1       0        {cwire}
Cp0      p0       0        {cwire}
