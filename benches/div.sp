Multi-modulus divider periods and reset release over moduli 19 to 32
* ============================================================================
* div.sp                    divider periods and reset release
* ============================================================================

.include $ROOT/spice/mmd.sp
.include $ROOT/spice/vco.sp

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* pick selects the input: 0 for the pulse at fin, 1 for the ring at band 0
* and tap 8. long = 0 runs the release and switching runs. The long mode is
* split into three parts, so that each fits the sign-off command's limit on
* one run: long = 1 runs the long sequence at 7.5 GHz, long = 2 the long
* sequence on the ring, and long = 3 the switching run on the ring and the
* speed scan above it.

.param long     = 0
.param pick     = 0
.param fin      = 7.5e9
.param ic_ext   = 0
.param ic_p4    = 0
.param ic_p3    = 0
.param ic_p2    = 0
.param ic_p1    = 0
.param ic_p0    = 0
.csparam longv  = {long}
.csparam vddv   = {vdd}
.csparam wirev  = {cwire}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The supply ramps from zero and the runs start without an operating point,
* because the TSPC cells have no unique DC state. The CML tail comes from the
* bias block, enabled at tap 0 as in the loop, with en following the ramp.

vdd    vdd    0      pwl(0 0 200p {vdd})
xbias  en     tap3   tap2   tap1   tap0   icp_ref ncml  vset  vdd  0  bias
ren    vdd    en     {1k*rfactor}                    $ logic output resistance
rtap3  tap3   0      {1k*rfactor}                    $ logic output resistance
rtap2  tap2   0      {1k*rfactor}                    $ logic output resistance
rtap1  tap1   0      {1k*rfactor}                    $ logic output resistance
rtap0  tap0   0      {1k*rfactor}                    $ logic output resistance
rpump  icp_ref 0     {10k*rfactor}                   $ stands in for the pump input

* ----------------------------------------------------------------------------
* Pulse input
* ----------------------------------------------------------------------------
* Each run builds only the input it uses, because the idle ring took a
* fifth of the solver time of every step. The input in use reaches the
* divider through 10 Ohm of wire.
*
* The pulse is the trapezoid of a pulse source (20 ps edges, half an input
* period high), written as an expression of time. A pulse source would set
* a breakpoint at each corner, and ngspice cuts the step to a tenth after
* every breakpoint, which added a fifth to the steps of a run.

.if (pick < 0.5)
bsrc   src0   0      v = {vdd}*max(0, min(1, min((time*fin - floor(time*fin))/fin/20p, (0.5/fin + 20p - (time*fin - floor(time*fin))/fin)/20p)))
rsrc   src0   src    {100*rfactor}
Ntapp  tap    src    vdd   vdd   pmos_lvt l=20n nfin=4   $ sized as the ring tap
Ntapn  tap    src    0     0     nmos_lvt l=20n nfin=4   $ sized as the ring tap
Nbufp  bufin  tap    vdd   vdd   pmos_lvt l=20n nfin=2   $ output buffer first stage
Nbufn  bufin  tap    0     0     nmos_lvt l=20n nfin=2   $ output buffer first stage
rtap   tap    in     {10*rfactor}                    $ wire to the divider
Csrc   src    0      {cwire}                         $ wire load
Ctap   tap    0      {cwire}                         $ wire load
Cbuf   bufin  0      {cwire}                         $ wire load

.else
* ----------------------------------------------------------------------------
* Ring at its fastest band and tap
* ----------------------------------------------------------------------------

vring  vring  0      {vdd}
xvco   vctrl  band4  band3  band2  band1  band0  ring  vring  0  vco
vtap8  vtap8  0      {0.64*vdd}
rctrl  vtap8  vctrl  {6.4k*rfactor}                  $ filter series resistor
cctrl  vctrl  0      {2.7p*cfactor}                  $ filter shunt capacitor
rband4 band4  0      {1k*rfactor}                    $ band 0 from the logic
rband3 band3  0      {1k*rfactor}                    $ band 0 from the logic
rband2 band2  0      {1k*rfactor}                    $ band 0 from the logic
rband1 band1  0      {1k*rfactor}                    $ band 0 from the logic
rband0 band0  0      {1k*rfactor}                    $ band 0 from the logic
Xbuf   ring   clk    vdd    0      buf
Cclk   clk    0      {50f*cfactor}                   $ tile clock load
rring  ring   in     {10*rfactor}                    $ wire to the divider
Cring  ring   0      {cwire}                         $ wire load
Cb4    band4  0      {cwire}                         $ wire load
Cb3    band3  0      {cwire}                         $ wire load
Cb2    band2  0      {cwire}                         $ wire load
Cb1    band1  0      {cwire}                         $ wire load
Cb0    band0  0      {cwire}                         $ wire load

.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0 v(vctrl)={0.64*vdd}
.endif

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------

Xmmd   in p4 p3 p2 p1 p0 ext rst ncml out cnt8 vdd 0 mmd

Npfdp  pfdin  out    vdd   vdd   pmos_lvt l=20n nfin=2   $ PFD flop input
Npfdn  pfdin  out    0     0     nmos_lvt l=20n nfin=2   $ PFD flop input
Ncntp  cntin  cnt8   vdd   vdd   pmos_lvt l=20n nfin=1   $ counter input
Ncntn  cntin  cnt8   0     0     nmos_lvt l=20n nfin=1   $ counter input

* The modulus register starts holding the first word, as it does after the
* band search, so the first release already has a known modulus. The bias
* nodes start near their settled levels, which shortens the first hold.
* ncml settles at 0.58, 0.66 and 0.76 of the supply at ff, tt and ss, so its
* start follows rfactor, which is 0.8, 1.0 and 1.2 there. The tail bias then
* sits within 11 mV of its level at the first release.
.ic v(ncml)={(0.66 + 0.45*(rfactor - 1))*vdd} v(xmmd.x1.tailbias)={(0.66 + 0.45*(rfactor - 1))*vdd}
.ic v(xbias.vn)={(0.49 + 0.2*(rfactor - 1))*vdd} v(xbias.vp)={0.53*vdd}
.ic v(xmmd.x1.vref)={vdd-0.15} v(xmmd.x1.vmid)={0.48*vdd}
.ic v(xmmd.p0reg)={ic_p0*vdd}   v(xmmd.xr0.sstore)={(1-ic_p0)*vdd}  v(xmmd.xr0.sfb)={(1-ic_p0)*vdd}
.ic v(xmmd.xr0.mstore)={ic_p0*vdd}  v(xmmd.xr0.mout)={(1-ic_p0)*vdd}  v(xmmd.xr0.mfb)={ic_p0*vdd}
.ic v(xmmd.p1reg)={ic_p1*vdd}   v(xmmd.xr1.sstore)={(1-ic_p1)*vdd}  v(xmmd.xr1.sfb)={(1-ic_p1)*vdd}
.ic v(xmmd.xr1.mstore)={ic_p1*vdd}  v(xmmd.xr1.mout)={(1-ic_p1)*vdd}  v(xmmd.xr1.mfb)={ic_p1*vdd}
.ic v(xmmd.p2reg)={ic_p2*vdd}   v(xmmd.xr2.sstore)={(1-ic_p2)*vdd}  v(xmmd.xr2.sfb)={(1-ic_p2)*vdd}
.ic v(xmmd.xr2.mstore)={ic_p2*vdd}  v(xmmd.xr2.mout)={(1-ic_p2)*vdd}  v(xmmd.xr2.mfb)={ic_p2*vdd}
.ic v(xmmd.p3reg)={ic_p3*vdd}   v(xmmd.xr3.sstore)={(1-ic_p3)*vdd}  v(xmmd.xr3.sfb)={(1-ic_p3)*vdd}
.ic v(xmmd.xr3.mstore)={ic_p3*vdd}  v(xmmd.xr3.mout)={(1-ic_p3)*vdd}  v(xmmd.xr3.mfb)={ic_p3*vdd}
.ic v(xmmd.p4reg)={ic_p4*vdd}   v(xmmd.xr4.sstore)={(1-ic_p4)*vdd}  v(xmmd.xr4.sfb)={(1-ic_p4)*vdd}
.ic v(xmmd.xr4.mstore)={ic_p4*vdd}  v(xmmd.xr4.mout)={(1-ic_p4)*vdd}  v(xmmd.xr4.mfb)={ic_p4*vdd}
.ic v(xmmd.extmid)={ic_ext*vdd} v(xmmd.xr5.sstore)={(1-ic_ext)*vdd} v(xmmd.xr5.sfb)={(1-ic_ext)*vdd}
.ic v(xmmd.xr5.mstore)={ic_ext*vdd} v(xmmd.xr5.mout)={(1-ic_ext)*vdd} v(xmmd.xr5.mfb)={ic_ext*vdd}
.ic v(xmmd.extreg)={ic_ext*vdd} v(xmmd.xr6.sstore)={(1-ic_ext)*vdd} v(xmmd.xr6.sfb)={(1-ic_ext)*vdd}
.ic v(xmmd.xr6.mstore)={ic_ext*vdd} v(xmmd.xr6.mout)={(1-ic_ext)*vdd} v(xmmd.xr6.mfb)={ic_ext*vdd}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Every bench net carries a wire load too. A net left with only the device
* capacitance stalls the solver on these models.

Cin    in     0  {cwire}
Cncml  ncml   0  {2f*cfactor}
Cen    en     0  {cwire}
Ctap3  tap3   0  {cwire}
Ctap2  tap2   0  {cwire}
Ctap1  tap1   0  {cwire}
Ctap0  tap0   0  {cwire}
Cicp   icp_ref 0 {cwire}
Cvset  vset   0  {cwire}
Cpfd   pfdin  0  {cwire}
Ccnt   cntin  0  {cwire}
Crst   rst    0  {cwire}
Cext   ext    0  {cwire}
Cp4    p4     0  {cwire}
Cp3    p3     0  {cwire}
Cp2    p2     0  {cwire}
Cp1    p1     0  {cwire}
Cp0    p0     0  {cwire}

* ----------------------------------------------------------------------------
* Estimated layout loads
* ----------------------------------------------------------------------------
* These add to {cwire} and stay zero unless the wire-load sweep sets them.
* The ring nodes exist only in the runs on the ring.
.param wire_ring = 0
.param wire_out  = 0
.param wire_cml  = 0
cwire_in    in         0  {wire_out}
cwire_f1    xmmd.f1    0  {wire_cml}
cwire_f1b   xmmd.f1b   0  {wire_cml}
.if (pick > 0.5)
cwire_ring1 xvco.ring1 0  {wire_ring}
cwire_ring2 xvco.ring2 0  {wire_ring}
cwire_ring3 xvco.ring3 0  {wire_ring}
.endif

* ----------------------------------------------------------------------------
* Modulus word and reset
* ----------------------------------------------------------------------------
* Two digital sources are ORed onto the pins. The sequencer steps on each
* rising edge of out and sets its word 1.0 ns after it (985 ps of model
* delay, then half of a 25 ps ramp), as the modulator does. The schedule
* sets words and rst at fixed times, for the release runs, whose edge times
* are known in advance. Both reach the pins through 1 kOhm.
*
* rst holds the sequencer at its first word. out rises with the supply, and
* that edge stepped the sequencer past its first word before the release.
* The sequence then ran one word early, repeated its last word of 32 in
* place of its first of 19, and its last checked edge fell after the stop.

vzero  zero   0      0
aadc   [out zero] [dout dzero] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
aseq   [dzero] dout trst [sext s4 s3 s2 s1 s0] sequencer
.model sequencer d_state(clk_delay=985p reset_delay=1n state_file="div_sequence.txt" reset_state=0)
asched [text t4 t3 t2 t1 t0 trst] schedule
.model schedule d_source(input_file="div_schedule.txt")
aorext [sext text] qext  wordor
aor4   [s4 t4]     q4    wordor
aor3   [s3 t3]     q3    wordor
aor2   [s2 t2]     q2    wordor
aor1   [s1 t1]     q1    wordor
aor0   [s0 t0]     q0    wordor
.model wordor d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
adac   [qext q4 q3 q2 q1 q0 trst] [aext a4 a3 a2 a1 a0 arst] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=25p t_fall=25p)
rext   aext   ext    {1k*rfactor}
rp4    a4     p4     {1k*rfactor}
rp3    a3     p3     {1k*rfactor}
rp2    a2     p2     {1k*rfactor}
rp1    a1     p1     {1k*rfactor}
rp0    a0     p0     {1k*rfactor}
rrst   arst   rst    {1k*rfactor}

.save v(out) v(in) v(rst) v(cnt8) v(xmmd.f1) v(xmmd.f1b)
.save v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) v(ncml)

* rshunt gives every node a 1 TOhm path to ground, far too weak to matter.
* KLU takes about 5% less CPU time than the default solver on the release
* run, with the same figures.
.options method=trap rshunt=1e12 klu

.control
set noaskquit
setplot const

* Comparisons are written gt and lt, because < and > on a control line
* redirect its output to a file.

echo "div corner: supply $&vddv V, cwire $&wirev F, long $&longv, schematic leaves"

* ----------------------------------------------------------------------------
* Sequences
* ----------------------------------------------------------------------------
* The release run holds and releases the divider once at each modulus, in
* the order below, at release phases spread over one input period. The
* segment marked in assert_low runs into its third period and takes its
* hold while out is low, about one input period before the edge. The
* switching run on the ring takes a new modulus after every edge. The long
* runs add four periods of every modulus and close in count mode (32). cnt8
* is checked in the first period of 32 of each run.

compose release_order values 30 19 32 20 31 21 29 22 28 23 27 24 26 25
compose assert_low    values 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose switching     values 19 32 20 31 22 30 21 29 23 28 24 27 25 26
compose long_sequence values 19 19 22 25 28 31 32 29 30 32 31 28 25 22 19 19 19 19 19 20 20 20 20 21 21 21 21 22 22 22 22 23 23 23 23 24 24 24 24 25 25 25 25 26 26 26 26 27 27 27 27 28 28 28 28 29 29 29 29 30 30 30 30 31 31 31 31 32 32 32 32 32
let nrelease = length(release_order)

let h = vddv/2
set half = "$&h"
set vhi  = "$&vddv"

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Runs 1 to 4 check the period measurement on written waveforms of known
* answer: 1 is right throughout (modulus 53), 2 has one edge 1 ns late (two
* wrong periods), 3 has no output at all, and 4 runs at twice the
* programmed period (all wrong, modulus 26). Runs 5 to 8 check the release
* measurement on written waveforms of modulus 25 with a 1 ns input period
* and an 80 ps divider delay: 5 has first edges 0.3 and 0.7 periods early,
* 6 the same in the other order, 7 has a first edge 14.3 periods early,
* and 8 has no edge after its second release.
*
* In normal mode, run 9 is the release run at 7.5 GHz and run 10 the
* switching run on the ring, which also gives the ring's top frequency. The
* first part of the long mode runs the long sequence at 7.5 GHz as run 9,
* and the second part runs it on the ring as run 10. The third part runs the
* switching run on the ring as run 10, then runs 11 and 12, the switching
* run at 1.15 and 1.3 times the ring's frequency from the pulse source (at
* most 17.5 GHz, where 19 periods leave under 0.1 ns of setup after the
* 1.0 ns change). fmax_ok_ghz is the last frequency of runs 10 to 12 before
* the first failing one.

let longseq = (longv gt 0.5)*(longv lt 2.5)
set runs = ( 1 2 3 4 5 6 7 8 9 10 )
if longv gt 0.5
  set runs = ( 1 2 3 4 5 6 7 8 9 )
end
if longv gt 1.5
  set runs = ( 1 2 3 4 5 6 7 8 10 )
end
if longv gt 2.5
  set runs = ( 1 2 3 4 5 6 7 8 10 11 12 )
end
if longv gt 3.5
  echo "Error: long is $&longv, where 0 to 3 are known"
  quit 1
end
if longv lt -0.5
  echo "Error: long is $&longv, where 0 to 3 are known"
  quit 1
end
if abs(longv - floor(longv + 0.5)) gt 0.01
  echo "Error: long is $&longv, where 0 to 3 are known"
  quit 1
end

set errors_main = 0
set selftest_failed = 0
set sim_failed = 0
set release_worst = 0
set release_spread = 0
set release_ok = 1
set ftop = 0
set fmax_ok = 0
set scan_open = 1

foreach run $runs
  let r = $run
  let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
  set cpu_start = "$&cpu_ns"

  * run kind: 1 written periods, 2 written releases, 3 release run,
  * 4 switching or long sequence, 5 scan point
  let kind = 1
  if r gt 4.5
    let kind = 2
  end
  if r gt 8.5
    let kind = 4
    if longv lt 0.5
      if r lt 9.5
        let kind = 3
      end
    end
  end
  if r gt 10.5
    let kind = 5
  end
  let ring_run = 0
  if r eq 10
    let ring_run = 1
  end
  set kind_s = "$&kind"
  set ring_s = "$&ring_run"

  * ------------------------------------------------------------------------
  * Written waveforms
  * ------------------------------------------------------------------------
  * Events are listed in time order as (time in ns, signal, level), and each
  * becomes a 10 ps ramp. Signals: 0 out, 1 in, 2 rst, 3 f1 (f1b follows
  * inverted), 4 ext, 5 to 9 p4 to p0.

  if kind lt 2.5
    let ev_t = vector(200)*0
    let ev_s = vector(200)*0
    let ev_v = vector(200)*0
    let nev = 0
    let level = vector(11)*0
    let period_in = 1e-9
    let expect_n = 25
    let errs = vector(2)*0
    if kind eq 1
      * 12 rising edges of out, constant pins
      let period = 53
      let late = 0
      let outhigh = 1
      let level[4] = 1
      let level[5] = 1
      let level[6] = 0
      let level[7] = 1
      let level[8] = 0
      let level[9] = 1
      if r eq 2
        let late = 1
      end
      if r eq 3
        let outhigh = 0
      end
      if r eq 4
        let period = 52
        let level[4] = 0
        let level[5] = 0
        let level[6] = 1
        let level[7] = 0
        let level[8] = 1
        let level[9] = 0
      end
      let j = 0
      while j lt 12
        let trise = (j + 1)*period
        if j eq 7
          let trise = trise + late
        end
        let thigh = 0.2*period
        if j - 2*floor(j/2) gt 0.5
          let thigh = 0.6*period
        end
        let ev_t[nev] = trise
        let ev_s[nev] = 0
        let ev_v[nev] = outhigh
        let ev_t[nev+1] = trise + thigh
        let ev_s[nev+1] = 0
        let ev_v[nev+1] = 0
        let nev = nev + 2
        let j = j + 1
      end
      let tend = 13*period
    else
      * modulus 25 on the pins: ext 0, p 01001
      let level[6] = 1
      let level[9] = 1
      let errs[0] = -0.3
      let errs[1] = -0.7
      if r eq 6
        let errs[0] = -0.7
        let errs[1] = -0.3
      end
      if r eq 7
        let errs[0] = -14.3
        let errs[1] = -0.5
      end
      if r eq 8
        let errs[0] = -0.4
        let errs[1] = -0.4
      end
      * an edge before the first hold
      let ev_t[0] = 1
      let ev_s[0] = 0
      let ev_v[0] = 1
      let ev_t[1] = 1.5
      let ev_s[1] = 0
      let ev_v[1] = 0
      let nev = 2
      let base = 2
      let k = 0
      while k lt 2
        let rel = base + 1.5
        let e1 = rel + expect_n + 0.08 + errs[k]
        let e2 = e1 + expect_n
        let ev_t[nev] = base
        let ev_s[nev] = 2
        let ev_v[nev] = 1
        let ev_t[nev+1] = rel
        let ev_s[nev+1] = 2
        let ev_v[nev+1] = 0
        let nev = nev + 2
        let missing = (r eq 8)*(k eq 1)
        if missing lt 0.5
          let ev_t[nev] = e1
          let ev_s[nev] = 0
          let ev_v[nev] = 1
          let ev_t[nev+1] = e1 + 0.5
          let ev_s[nev+1] = 0
          let ev_v[nev+1] = 0
          let ev_t[nev+2] = e2 - 0.08
          let ev_s[nev+2] = 1
          let ev_v[nev+2] = 1
          let ev_t[nev+3] = e2 - 0.06
          let ev_s[nev+3] = 3
          let ev_v[nev+3] = 1
          let ev_t[nev+4] = e2
          let ev_s[nev+4] = 0
          let ev_v[nev+4] = 1
          let ev_t[nev+5] = e2 + 0.22
          let ev_s[nev+5] = 1
          let ev_v[nev+5] = 0
          let ev_t[nev+6] = e2 + 0.24
          let ev_s[nev+6] = 3
          let ev_v[nev+6] = 0
          let ev_t[nev+7] = e2 + 0.5
          let ev_s[nev+7] = 0
          let ev_v[nev+7] = 0
          let nev = nev + 8
        end
        let base = e2 + 1
        let k = k + 1
      end
      let tend = base + expect_n + 2
    end

    * the raw file, two points for each event
    let npoints = 2*nev + 2
    echo "Title: divider written waveform" > div_written.raw
    echo "Date: none" >> div_written.raw
    echo "Plotname: Transient Analysis" >> div_written.raw
    echo "Flags: real" >> div_written.raw
    echo "No. Variables: 13" >> div_written.raw
    echo "No. Points: $&npoints" >> div_written.raw
    echo "Variables:" >> div_written.raw
    echo "	0	time	time" >> div_written.raw
    set idx = 1
    foreach name v(out) v(in) v(rst) v(xmmd.f1) v(xmmd.f1b) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) v(cnt8)
      echo "	$idx	$name	voltage" >> div_written.raw
      let nidx = $idx + 1
      set idx = "$&nidx"
    end
    echo "Values:" >> div_written.raw
    let row = 0
    while row lt npoints
      let q = floor((row - 1)/2)
      if row eq 0
        let tq = 0
      else
        if row eq npoints - 1
          let tq = tend*1e-9
        else
          let tq = ev_t[q]*1e-9
          if row - 1 - 2*q gt 0.5
            let sig = ev_s[q]
            let level[sig] = ev_v[q]
            let tq = tq + 10e-12
          end
        end
      end
      echo " $&row	$&tq" >> div_written.raw
      let s = 0
      while s lt 11
        let vq = level[s]*vddv
        if s eq 3
          let vq = (0.35 + 0.3*level[3])*vddv
        end
        if s eq 4
          let vq = (0.65 - 0.3*level[3])*vddv
        end
        if s gt 4.5
          let vq = level[s-1]*vddv
        end
        echo "	$&vq" >> div_written.raw
        let s = s + 1
      end
      echo "	0" >> div_written.raw
      let row = row + 1
    end
    let tstop_run = tend*1e-9
    set s_tstop = "$&tstop_run"
    set s_period = "$&period_in"
    let e0 = errs[0]
    let e1 = errs[1]
    set s_err0 = "$&e0"
    set s_err1 = "$&e1"
    load div_written.raw
  end

  * ------------------------------------------------------------------------
  * Release run
  * ------------------------------------------------------------------------
  * The schedule holds the divider from power-up until the bias has settled,
  * then releases it once at each modulus. Each segment runs to its first
  * edge and one more, and the next word is set 0.3 ns after its release, so
  * that both register stages hold it by the next hold. The times below
  * predict the edges from the input phase, with a divider delay of 85 ps and
  * input edges within 30 ps after a release not counted, only to place the
  * holds. Every figure comes from the waveforms.

  if kind eq 3
    let fnow = 7.5e9
    let tin = 1/fnow
    let in_offset = 0.5*tin + 25e-12
    let dguess = 85e-12
    let line_t = vector(3*nrelease + 1)*0
    let line_n = vector(3*nrelease + 1)*0
    let line_r = vector(3*nrelease + 1)*0
    let line_n[0] = release_order[0]
    let line_r[0] = 1
    let nline = 1
    let rel = (ceil(1.5e-9/tin) + 0.5/nrelease)*tin
    let k = 0
    while k lt nrelease
      let nk = release_order[k]
      let line_t[nline] = rel
      let line_n[nline] = nk
      let line_r[nline] = 0
      let nline = nline + 1
      let jn = ceil((rel + 30e-12 - in_offset)/tin)
      let e2 = jn*tin + in_offset + (2*nk - 1)*tin + dguess
      if k lt nrelease - 1
        let nnext = release_order[k+1]
        let thold = e2 + 0.2e-9
        if assert_low[k] gt 0.5
          let thold = e2 + (nnext - 1.2)*tin
        end
        let line_t[nline] = rel + 0.3e-9
        let line_n[nline] = nnext
        let line_r[nline] = 0
        let line_t[nline+1] = thold
        let line_n[nline+1] = nnext
        let line_r[nline+1] = 1
        let nline = nline + 2
        let frac = (k + 1.5)/nrelease
        let rel = (ceil((thold + 0.35e-9)/tin) + frac)*tin
      else
        let tstop_run = e2 + 0.4e-9
      end
      let k = k + 1
    end

    echo "* divider release schedule: time, ext, p4 to p0, rst" > div_schedule.txt
    let i = 0
    while i lt nline
      let modulus = line_n[i]
      let bext = modulus gt 31.5
      let kk = modulus - 16 - 16*bext
      let bit_ext = bext
      let bit_p4 = floor(kk/16)
      let bit_p3 = floor(kk/8) - 2*floor(kk/16)
      let bit_p2 = floor(kk/4) - 2*floor(kk/8)
      let bit_p1 = floor(kk/2) - 2*floor(kk/4)
      let bit_p0 = kk - 2*floor(kk/2)
      let bit_rst = line_r[i]
      set bits = ""
      foreach name ext p4 p3 p2 p1 p0 rst
        let bit = bit_$name
        if bit gt 0.5
          set bits = "$bits 1s"
        else
          set bits = "$bits 0s"
        end
      end
      let tl = line_t[i]
      echo "$&tl $bits" >> div_schedule.txt
      let i = i + 1
    end
    echo "* no sequence" > div_sequence.txt
    echo "0 0s 0s 0s 0s 0s 0s 0 -> 0" >> div_sequence.txt
    echo "0 0s 0s 0s 0s 0s 0s 1 -> 0" >> div_sequence.txt
    let modulus = release_order[0]
    set s_first = "$&modulus"
    set s_freq = "$&fnow"
    set s_tstop = "$&tstop_run"
    set s_hold = 0
  end

  * ------------------------------------------------------------------------
  * Sequence runs
  * ------------------------------------------------------------------------
  * The divider is held until the bias has settled and released at 1.5 ns.
  * The sequencer then presents a new word after every edge.

  if kind gt 3.5
    let seq = switching
    if longseq gt 0.5
      let seq = long_sequence
    end
    let nstates = length(seq)
    echo "* divider modulus sequence" > div_sequence.txt
    let i = 0
    while i lt nstates
      let modulus = seq[i]
      let bext = modulus gt 31.5
      let kk = modulus - 16 - 16*bext
      let bit_ext = bext
      let bit_p4 = floor(kk/16)
      let bit_p3 = floor(kk/8) - 2*floor(kk/16)
      let bit_p2 = floor(kk/4) - 2*floor(kk/8)
      let bit_p1 = floor(kk/2) - 2*floor(kk/4)
      let bit_p0 = kk - 2*floor(kk/2)
      set bits = ""
      foreach name ext p4 p3 p2 p1 p0
        let bit = bit_$name
        if bit gt 0.5
          set bits = "$bits 1s"
        else
          set bits = "$bits 0s"
        end
      end
      let nxt = i + 1
      if nxt gt nstates - 1
        let nxt = nstates - 1
      end
      echo "$&i $bits 0 -> $&nxt" >> div_sequence.txt
      echo "$&i $bits 1 -> $&nxt" >> div_sequence.txt
      let i = i + 1
    end
    let thold = 1.5e-9
    echo "* divider hold at start" > div_schedule.txt
    echo "0 0s 0s 0s 0s 0s 0s 1s" >> div_schedule.txt
    echo "$&thold 0s 0s 0s 0s 0s 0s 0s" >> div_schedule.txt
    let cycles = 2*seq[0] + 2
    let i = 0
    while i lt nstates
      let cycles = cycles + seq[i]
      let i = i + 1
    end
    let fnow = 7.5e9
    if kind gt 4.5
      let fnow = $ftop*1.15
      if r gt 11.5
        let fnow = $ftop*1.3
      end
      if fnow gt 17.5e9
        let fnow = 17.5e9
      end
    end
    let modulus = seq[0]
    set s_first = "$&modulus"
    set s_freq = "$&fnow"
    set s_cycles = "$&cycles"
    set s_nstates = "$&nstates"
    set s_hold = "$&thold"
  end

  * ------------------------------------------------------------------------
  * Transient
  * ------------------------------------------------------------------------
  * The ring run halts at 1.2 ns, with the divider held, and the ring's
  * frequency there sizes the rest of the run, which then resumes to its
  * stop. Its nominal stop is the one of a 1 GHz ring, the slowest that the
  * check accepts. A separate 1.2 ns run for the size cost a reload of the
  * circuit and 1.2 ns of the ring again.
  * Steps on the ring are held to 2 ps, and the pulse runs take 50 steps an
  * input period. Larger steps stopped the pulse runs at ff.
  *
  * The ring runs set xtrtol to ngspice's usual trtol of 7. The XSPICE
  * sources otherwise force 1, which rejected a quarter of the ring run's
  * steps while the 2 ps ceiling already sets the accuracy.

  if kind gt 2.5
    let modulus = $s_first
    let bext = modulus gt 31.5
    let kk = modulus - 16 - 16*bext
    let b4 = floor(kk/16)
    let b3 = floor(kk/8) - 2*floor(kk/16)
    let b2 = floor(kk/4) - 2*floor(kk/8)
    let b1 = floor(kk/2) - 2*floor(kk/4)
    let b0 = kk - 2*floor(kk/2)
    alterparam ic_ext = $&bext
    alterparam ic_p4 = $&b4
    alterparam ic_p3 = $&b3
    alterparam ic_p2 = $&b2
    alterparam ic_p1 = $&b1
    alterparam ic_p0 = $&b0
    alterparam fin = $s_freq
    alterparam pick = $ring_s
    let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
    set cpu_tran = "$&cpu_ns"
    if $ring_s gt 0.5
      set xtrtol = 7
      let tbound = $s_hold + $s_cycles/1e9*1.03 + 0.3e-9
      set s_bound = "$&tbound"
      reset
      stop when time > 1.2e-9
      tran 2p $s_bound 0 2p uic
      let npre = length(time)
      let inv = v(in)
      let inup = (inv[0,npre-2] lt $half)*(inv[1,npre-1] ge $half)
      let nskip = floor(mean(inup*(time[1,npre-1] lt 0.5e-9))*(npre - 1) + 0.5)
      let na = nskip + 1
      let nb = nskip + 5
      let tpre_a = -1
      let tpre_b = -1
      meas tran tpre_a when v(in)=$half rise=$&na > /dev/null
      meas tran tpre_b when v(in)=$half rise=$&nb > /dev/null
      let fpre = 1
      if tpre_a gt 0
        if tpre_b gt tpre_a
          let fpre = 4/(tpre_b - tpre_a)
        end
      end
      if fpre lt 1e9
        echo "run $run: the ring did not start"
        set sim_failed = 1
        let fpre = 20e9
      end
      let tstop_run = $s_hold + $s_cycles/fpre*1.03 + 0.3e-9
      set s_tstop = "$&tstop_run"

      * The breakpoint list also holds the .save lines, which the next reset
      * reads again.
      delete all
      stop when time > $s_tstop
      resume
      delete all
    else
      if kind gt 3.5
        let tstop_run = $s_hold + $s_cycles/$s_freq + 0.3e-9
        set s_tstop = "$&tstop_run"
      end
      let dt = 1/$s_freq/50
      set s_dt = "$&dt"
      reset
      tran $s_dt $s_tstop 0 $s_dt uic
    end
    unset xtrtol
    let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
    let cpu_tran = (cpu_ns - $cpu_tran)*1e-9
    set s_cpu_tran = "$&cpu_tran"
  end

  * ------------------------------------------------------------------------
  * Waveform checks
  * ------------------------------------------------------------------------

  let r = $run
  let kind = $kind_s
  let ring_run = $ring_s
  let tstop_run = $s_tstop
  let npt = length(time)
  let tlast = time[npt-1]
  let lost = 0
  if tlast lt tstop_run*0.9999
    echo "run $run: the transient stopped at $&tlast s"
    set sim_failed = 1
    let lost = lost + 1
  end

  * tail bias at the first release and at the stop
  if kind gt 2.5
    let ncml_start = -999
    let ncml_stop = -999
    meas tran ncml_start find v(ncml) at=1.5e-9 > /dev/null
    let tnear = tlast - 1e-12
    meas tran ncml_stop find v(ncml) at=$&tnear > /dev/null
    if ncml_start lt -900
      let lost = lost + 1
    end
    if ncml_stop lt -900
      let lost = lost + 1
    end
    echo "  run $run: ncml $&ncml_start V at 1.5 ns and $&ncml_stop V at the stop"
  end

  * input period, measured on the ring over 200 periods
  if kind lt 2.5
    let period_in = $s_period
  else
    let period_in = 1/$s_freq
  end
  if ring_run gt 0.5
    let ta = -1
    let tb = -1
    let tfrom = $s_hold + 0.3e-9
    let inv = v(in)
    let inup = (inv[0,npt-2] lt $half)*(inv[1,npt-1] ge $half)
    let nskip = floor(mean(inup*(time[1,npt-1] lt tfrom))*(npt - 1) + 0.5)
    let na = nskip + 1
    let nb = nskip + 201
    meas tran ta when v(in)=$half rise=$&na > /dev/null
    meas tran tb when v(in)=$half rise=$&nb > /dev/null
    if ta gt 0
      if tb gt ta
        let period_in = (tb - ta)/200
      else
        let lost = lost + 1
      end
    else
      let lost = lost + 1
    end
    let fring = 1/period_in
    set ftop = "$&fring"
  end

  * rising edges of out, counted first so that no measure runs off the end
  let hi = v(out) gt $half
  let up = hi[1,npt-1] - hi[0,npt-2]
  let nedges = floor(mean(up gt 0.5)*(npt - 1) + 0.5)
  if nedges gt 160
    let nedges = 160
  end
  let edges = vector(160)*0
  let k = 1
  while k le nedges
    let tr = -1
    meas tran tr when v(out)=$half rise=$&k > /dev/null
    if tr lt 0
      let lost = lost + 1
    end
    let edges[k-1] = tr
    let k = k + 1
  end

  * rst crossings: holds and releases
  let hir = v(rst) gt $half
  let upr = hir[1,npt-1] - hir[0,npt-2]
  let nholds = floor(mean(upr gt 0.5)*(npt - 1) + 0.5)
  let nreleases = floor(mean(upr lt -0.5)*(npt - 1) + 0.5)
  if nholds gt 40
    let nholds = 40
  end
  if nreleases gt 40
    let nreleases = 40
  end
  let holds = vector(40)*0
  let releases = vector(40)*0
  let k = 1
  while k le nholds
    let tr = -1
    meas tran tr when v(rst)=$half rise=$&k > /dev/null
    if tr lt 0
      let lost = lost + 1
    end
    let holds[k-1] = tr
    let k = k + 1
  end
  let k = 1
  while k le nreleases
    let tr = -1
    meas tran tr when v(rst)=$half fall=$&k > /dev/null
    if tr lt 0
      let lost = lost + 1
    end
    let releases[k-1] = tr
    let k = k + 1
  end

  * Each period is checked against the word that the register took one
  * edge earlier, or at the release for the first period after power-up.
  * Periods that contain a hold or a release are left to the release check.
  *
  * Voltage measures start from -999 V, because a failed measure keeps its
  * old value. A start of -1 V read a low node just below ground as lost,
  * which out is at ss and -40 C with doubled wire loads.
  let best = vector(14)*0
  let seen = vector(14)*0
  let wrong = 0
  let checked = 0
  let runlen = 0
  let lastn = 0
  let changes = 0
  let bestchanges = 0
  let t32 = -1
  let i = 0
  while i lt nedges - 1
    let edge_a = edges[i]
    let edge_b = edges[i+1]
    let crossings = 0
    let k = 0
    while k lt nholds
      let crossings = crossings + (holds[k] gt edge_a)*(holds[k] lt edge_b)
      let k = k + 1
    end
    let k = 0
    while k lt nreleases
      let crossings = crossings + (releases[k] gt edge_a)*(releases[k] lt edge_b)
      let k = k + 1
    end
    let tread = -1
    if i gt 0.5
      let tread = edges[i-1]
    else
      let k = 0
      while k lt nreleases
        if releases[k] lt edge_a
          let tread = releases[k]
        end
        let k = k + 1
      end
    end
    if crossings gt 0.5
      let tread = -1
    end
    if tread gt 0
      foreach pin ext p4 p3 p2 p1 p0
        let pv = -999
        meas tran pv find v($pin) at=$&tread > /dev/null
        if pv lt -900
          let lost = lost + 1
        end
        let bit_$pin = pv gt $half
      end
      let expect = 16 + 16*bit_ext + 16*bit_p4 + 8*bit_p3 + 4*bit_p2 + 2*bit_p1 + bit_p0
      if t32 lt 0
        if expect eq 32
          let t32 = edge_a
        end
      end
      let measured = (edge_b - edge_a)/period_in
      let checked = checked + 1
      let ok = abs(measured - expect) lt 0.25
      if ok lt 0.5
        let wrong = wrong + 1
        echo "  run $run: period at $&edge_a s is $&measured input periods, expected $&expect"
      end
      if abs(expect - lastn) lt 0.5
        let runlen = runlen + 1
        let changes = 0
      else
        let runlen = 1
        let changes = changes + 1
      end
      let lastn = expect
      if ok gt 0.5
        if expect ge 19
          if expect le 32
            let slot = expect - 19
            let seen[slot] = 1
            if best[slot] lt runlen
              let best[slot] = runlen
            end
          end
        end
        if changes gt bestchanges
          let bestchanges = changes
        end
      end
    else
      let runlen = 0
      let changes = 0
      let lastn = 0
    end
    let i = i + 1
  end

  * ------------------------------------------------------------------------
  * Release check
  * ------------------------------------------------------------------------
  * For each release, the first rising edge of out is compared with the
  * release plus the held modulus in input periods plus the divider delay.
  * The delay is taken at the next edge, from the input edge that launched
  * it: the latest f1 rise before the edge and the latest input rise before
  * that. The held modulus is read as the register took it, p at the last
  * edge before the hold and ext one edge earlier. The errors of releases
  * spread over one input period span just under one period, so a release
  * that counts one period more or less widens the span past one.

  let rel_err = vector(40)*0
  let rel_n = vector(40)*0
  let rel_found = 0
  if kind lt 3.5
    if kind gt 1.5
      let fdiff = v(xmmd.f1) - v(xmmd.f1b)
      let fup = (fdiff[0,npt-2] lt 0)*(fdiff[1,npt-1] ge 0)
      let inv = v(in)
      let inup = (inv[0,npt-2] lt $half)*(inv[1,npt-1] ge $half)
      let thigh = time[1,npt-1]
      let k = 0
      while k lt nreleases
        let trel = releases[k]
        let j = -1
        let i = nedges - 1
        while i ge 0
          if edges[i] gt trel
            let j = i
          end
          let i = i - 1
        end
        let good = 0
        if j ge 0
          if j lt nedges - 1
            let good = 1
          end
        end
        if good gt 0.5
          let tp = trel
          let te = trel
          if j ge 1
            let tp = edges[j-1]
            let te = tp
          end
          if j ge 2
            let te = edges[j-2]
          end
          let pv = -999
          meas tran pv find v(ext) at=$&te > /dev/null
          let bit_ext = pv gt $half
          if pv lt -900
            let good = 0
          end
          foreach pin p4 p3 p2 p1 p0
            let pv = -999
            meas tran pv find v($pin) at=$&tp > /dev/null
            if pv lt -900
              let good = 0
            end
            let bit_$pin = pv gt $half
          end
          let expect = 16 + 16*bit_ext + 16*bit_p4 + 8*bit_p3 + 4*bit_p2 + 2*bit_p1 + bit_p0

          * divider delay at the next edge
          let tnext = edges[j+1]
          let nf = floor(mean(fup*(thigh lt tnext))*(npt - 1) + 0.5)
          let tf = -1
          if nf gt 0.5
            meas tran tf when v(xmmd.f1)=v(xmmd.f1b) rise=$&nf > /dev/null
          end
          let ti = -1
          if tf gt trel
            let ni = floor(mean(inup*(thigh lt tf))*(npt - 1) + 0.5)
            if ni gt 0.5
              meas tran ti when v(in)=$half rise=$&ni > /dev/null
            end
          end
          if ti lt trel
            let good = 0
          end
          if ti lt 0
            let good = 0
          end
          if tf gt tnext
            let good = 0
          end
          if good gt 0.5
            let delay = tnext - ti
            let first = edges[j] - trel
            let err = (first - expect*period_in - delay)/period_in
            let rel_err[rel_found] = err
            let rel_n[rel_found] = expect
            let rel_found = rel_found + 1
            let dps = delay*1e12
            echo "  run $run: release at $&trel s, modulus $&expect, delay $&dps ps, first edge off by $&err input periods"
          end
        end
        if good lt 0.5
          echo "  run $run: release at $&trel s has no first edge or delay"
          let lost = lost + 1
        end
        let k = k + 1
      end
    end
  end

  * ------------------------------------------------------------------------
  * Coverage and known answers
  * ------------------------------------------------------------------------

  let shortfall = 0
  let worst = 0
  let lowest = 0
  let highest = 0
  let k = 0
  while k lt rel_found
    if abs(rel_err[k]) gt worst
      let worst = abs(rel_err[k])
    end
    if k eq 0
      let lowest = rel_err[k]
      let highest = rel_err[k]
    end
    if rel_err[k] lt lowest
      let lowest = rel_err[k]
    end
    if rel_err[k] gt highest
      let highest = rel_err[k]
    end
    let k = k + 1
  end
  let spread = highest - lowest

  * every modulus released once, and a checked period of each after release
  if kind eq 3
    let released = vector(14)*0
    let k = 0
    while k lt rel_found
      let slot = rel_n[k] - 19
      if slot ge 0
        if slot le 13
          let released[slot] = 1
        end
      end
      let k = k + 1
    end
    let j = 0
    while j lt 14
      if released[j] lt 0.5
        let shortfall = shortfall + 1
        let m = j + 19
        echo "  run $run: no release at modulus $&m"
      end
      if seen[j] lt 0.5
        let shortfall = shortfall + 1
      end
      let j = j + 1
    end
    let expected_checks = nrelease
    if checked lt expected_checks
      let shortfall = shortfall + expected_checks - checked
    end

    * at least one hold taken while out was low, after the power-up hold
    let lowholds = 0
    let runholds = 0
    let k = 0
    while k lt nholds
      let th = holds[k]
      if th gt releases[0]
        let ov = -999
        meas tran ov find v(out) at=$&th > /dev/null
        if ov lt -900
          let lost = lost + 1
        end
        let lowholds = lowholds + (ov lt $half)*(ov gt -900)
        let runholds = runholds + 1
      end
      let k = k + 1
    end
    echo "  run $run: $&runholds holds after power-up, $&lowholds of them with out low"
    if lowholds lt 0.5
      let shortfall = shortfall + 1
    end
  end

  * runs of each modulus, changes in a row, and cnt8 at exactly in/8 in
  * count mode
  if kind gt 3.5
    let need = 1
    if longseq gt 0.5
      let need = 4
    end
    let j = 0
    while j lt 14
      if best[j] lt need
        let shortfall = shortfall + need - best[j]
      end
      let j = j + 1
    end
    if bestchanges lt 12
      let shortfall = shortfall + 12 - bestchanges
    end
    let expected_checks = $s_nstates + 1
    if checked lt expected_checks
      let shortfall = shortfall + expected_checks - checked
    end
    if kind lt 4.5
      * three cnt8 periods fit in one period of 32 from its first cnt8 rise
      let cv = v(cnt8)
      let cup = (cv[0,npt-2] lt $half)*(cv[1,npt-1] ge $half)
      let nc = floor(mean(cup*(time[1,npt-1] lt t32))*(npt - 1) + 0.5)
      let nc1 = nc + 1
      let nc4 = nc + 4
      let c1 = 0
      let c4 = 0
      if t32 gt 0
        meas tran c1 when v(cnt8)=$half rise=$&nc1 > /dev/null
        meas tran c4 when v(cnt8)=$half rise=$&nc4 > /dev/null
      end
      let cntratio = (c4 - c1)/3/period_in
      if abs(cntratio - 8) gt 0.01
        let shortfall = shortfall + 1
        echo "  run $run: cnt8 period is $&cntratio input periods in count mode"
      end
    end
  end

  let runerrors = wrong + shortfall + lost
  let fg = 1e-9/period_in
  echo "run $run at $&fg GHz: $&checked periods checked, $&wrong wrong, coverage short by $&shortfall, $&lost measures lost"

  if kind lt 1.5
    * the known answers of the written periods
    let pass = 0
    if r eq 1
      let pass = (wrong eq 0)*(checked eq 10)
    end
    if r eq 2
      let pass = (wrong eq 2)*(checked eq 10)
    end
    if r eq 3
      let pass = (checked eq 0)*(nedges eq 0)
    end
    if r eq 4
      let pass = (wrong eq 10)*(checked eq 10)
    end
    if pass lt 0.5
      let nf = $selftest_failed + 1
      set selftest_failed = "$&nf"
      echo "period check failed on written waveform $run"
    end
  end

  if kind eq 2
    * the known answers of the written releases
    let e0 = $s_err0
    let e1 = $s_err1
    let pass = 0
    if r lt 7.5
      if rel_found eq 2
        let pass = (abs(rel_err[0] - e0) lt 0.01)*(abs(rel_err[1] - e1) lt 0.01)*(lost eq 0)
        let emax = abs(e0)
        if abs(e1) gt emax
          let emax = abs(e1)
        end
        let pass = pass*(abs(worst - emax) lt 0.01)*(abs(spread - abs(e0 - e1)) lt 0.01)
      end
    end
    if r eq 8
      let pass = (lost gt 0)*(rel_found eq 1)
    end
    if pass lt 0.5
      let nf = $selftest_failed + 1
      set selftest_failed = "$&nf"
      set release_ok = 0
      echo "release check failed on written waveform $run"
    end
  end

  if kind eq 3
    if runerrors gt 0
      set release_ok = 0
    end
    if rel_found lt nrelease
      set release_ok = 0
    end
    set release_worst = "$&worst"
    set release_spread = "$&spread"
  end

  if kind gt 2.5
    if kind lt 4.5
      let e = $errors_main + runerrors
      set errors_main = "$&e"
    end
    if runerrors gt 0
      set scan_open = 0
    end
    if $selftest_failed gt 0
      set scan_open = 0
    end
    if $scan_open gt 0.5
      set fmax_ok = "$&fg"
    end
  end

  let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
  let cpu_run = (cpu_ns - $cpu_start)*1e-9
  if kind gt 2.5
    echo "run $run cpu $&cpu_run s, transient $s_cpu_tran s"
  else
    echo "run $run cpu $&cpu_run s"
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.

let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9
let fring = $ftop/1e9
let e = $errors_main + $selftest_failed

if $sim_failed gt 0
  echo "Error: a divider transient failed, no figures"
  quit 1
end

echo "errors = $&e"
if abs(longv - 1) gt 0.5
  echo "ftop_ghz = $&fring"
end
if longv gt 2.5
  echo "fmax_ok_ghz = $fmax_ok"
end
if longv lt 0.5
  if $release_ok gt 0.5
    echo "release_err_periods = $release_worst"
    echo "release_spread_periods = $release_spread"
  else
    echo "Error: the release check failed, no release figure"
  end
end
echo "cpu_s = $&cpu_s"
quit 0
.endc

.end
