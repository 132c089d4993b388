Multi-modulus divider periods over moduli 19 to 32
* ============================================================================
* div.sp                    divider periods against the programmed modulus
* ============================================================================

.include $ROOT/spice/mmd.sp

* ----------------------------------------------------------------------------
* Frequencies
* ----------------------------------------------------------------------------
* The oscillator bench does not exist yet, so the ring's top frequency is
* taken as 11 GHz at tt and scaled by the ring's slow and fast spread (0.72
* and 1.36 of typical) at the other supplies.

.param fin      = 7.5e9
.param ftop     = {vdd < 0.68 ? 7.92e9 : (vdd > 0.72 ? 14.96e9 : 11e9)}
.csparam vddv   = {vdd}
.csparam ftopv  = {ftop}

* ----------------------------------------------------------------------------
* Supply, bias and input
* ----------------------------------------------------------------------------
* The supply ramps from zero and the runs start without an operating point,
* because the TSPC cells have no unique DC state.

vdd    vdd    0      pwl(0 0 200p {vdd})
ibias  vdd    ncml   25u
Nbias  ncml   ncml   0     0     nmos_lvt l=40n nfin=2   $ bias block output diode
vsrc   src0   0      pulse(0 {vdd} 0 20p 20p {0.5/fin - 20p} {1/fin})
rsrc   src0   src    {100*rfactor}
Ntapp  in     src    vdd   vdd   pmos_lvt l=20n nfin=2   $ sized as the ring tap
Ntapn  in     src    0     0     nmos_lvt l=20n nfin=2   $ sized as the ring tap
Nbufp  bufin  in     vdd   vdd   pmos_lvt l=20n nfin=2   $ output buffer first stage
Nbufn  bufin  in     0     0     nmos_lvt l=20n nfin=2   $ output buffer first stage

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------

Xmmd   in p4 p3 p2 p1 p0 ext rst ncml out cnt8 vdd 0 mmd
rrst   rst    0      {1k*rfactor}                 $ reset held low, logic output resistance

Npfdp  pfdin  out    vdd   vdd   pmos_lvt l=20n nfin=2   $ PFD flop input
Npfdn  pfdin  out    0     0     nmos_lvt l=20n nfin=2   $ PFD flop input
Ncntp  cntin  cnt8   vdd   vdd   pmos_lvt l=20n nfin=1   $ counter input
Ncntn  cntin  cnt8   0     0     nmos_lvt l=20n nfin=1   $ counter input

* Every bench net carries a wire load too. A net left with only the device
* capacitance stalls the solver on these models.
Cin    in     0  {cwire}
Csrc   src    0  {cwire}
Cncml  ncml   0  {2f*cfactor}
Cbuf   bufin  0  {cwire}
Cpfd   pfdin  0  {cwire}
Ccnt   cntin  0  {cwire}
Cext   ext    0  {cwire}
Cp4    p4     0  {cwire}
Cp3    p3     0  {cwire}
Cp2    p2     0  {cwire}
Cp1    p1     0  {cwire}
Cp0    p0     0  {cwire}

* ----------------------------------------------------------------------------
* Modulus source
* ----------------------------------------------------------------------------
* A state machine steps through the sequence on each rising edge of out.
* Its bits reach the pins 1.0 ns after that edge (985 ps of model delay,
* then half of a 25 ps ramp) through 1 kOhm.

vzero  zero   0      0
aadc   [out zero] [dout dzero] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
aseq   [dzero] dout dzero [qext q4 q3 q2 q1 q0] sequencer
.model sequencer d_state(clk_delay=985p reset_delay=1n state_file="div_sequence.txt" reset_state=0)
adac   [qext q4 q3 q2 q1 q0] [aext a4 a3 a2 a1 a0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=25p t_fall=25p)
rext   aext   ext    {1k*rfactor}
rp4    a4     p4     {1k*rfactor}
rp3    a3     p3     {1k*rfactor}
rp2    a2     p2     {1k*rfactor}
rp1    a1     p1     {1k*rfactor}
rp0    a0     p0     {1k*rfactor}

* rshunt gives every node a 1 TOhm path to ground, far too weak to matter.
.options method=trap rshunt=1e12

.control
set noaskquit

* Comparisons are written gt and lt, because < and > on a control line
* redirect its output to a file.

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* Three periods of start-up, then a switching run with a new modulus every
* period, then four periods of every modulus from 19 to 32. The first 17
* states hold the start-up and the switching run.

compose sequence values 19 19 19 19 22 25 28 31 32 29 30 32 31 28 25 22 19 19 19 19 19 20 20 20 20 21 21 21 21 22 22 22 22 23 23 23 23 24 24 24 24 25 25 25 25 26 26 26 26 27 27 27 27 28 28 28 28 29 29 29 29 30 30 30 30 31 31 31 31 32 32 32 32 32
let nstates = length(sequence)
let scanstates = 17
let startup = 3

* state file: state, ext p4..p0, input, next state
echo "* divider modulus sequence" > div_sequence.txt
let i = 0
while i lt nstates
  let modulus = sequence[i]
  let bext = modulus gt 31.5
  let k = modulus - 16 - 16*bext
  let b4 = floor(k/16)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  set bits = ""
  foreach name bext b4 b3 b2 b1 b0
    let bit = $name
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

* input cycles to the end of the whole sequence and of the switching run
let cycles = 0
let cycles_scan = 0
let i = 0
while i lt nstates
  let cycles = cycles + sequence[i]
  if i lt scanstates
    let cycles_scan = cycles_scan + sequence[i]
  end
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Runs 1 to 4 check the period measurement on written waveforms of known
* answer: 1 is right throughout (modulus 53), 2 has one edge 1 ns late (two
* wrong periods), 3 has no output at all, and 4 runs at twice the
* programmed period (all wrong, modulus 26). Runs 5 and 6 are 7.5 GHz and
* the top frequency over the whole sequence and give errors. Runs 7 and 8
* scan 1.15 and 1.3 times the top frequency over the switching run alone,
* and fmax_ok_ghz is the last frequency of runs 5 to 8 before the first
* failing one. No scan point exceeds 17.5 GHz, where 19 periods leave under
* 0.1 ns of setup after the 1.0 ns change.

let h = vddv/2
set half = "$&h"
set vhi = "$&vddv"
let f5 = 7.5e9
let f6 = ftopv
let f7 = ftopv*1.15
let f8 = ftopv*1.3
if f7 gt 17.5e9
  let f7 = 17.5e9
end
if f8 gt 17.5e9
  let f8 = 17.5e9
end
set freqs = ( 1e9 1e9 1e9 1e9 $&f5 $&f6 $&f7 $&f8 )
set ncyc = "$&cycles"
set ncyc_scan = "$&cycles_scan"
set nstate_all = "$&nstates"
set nstate_scan = "$&scanstates"
set nstart = "$&startup"
set errors_main = 0
set selftest_failed = 0
set fmax_ok = 0
set scan_open = 1
set run = 0

foreach fnow $freqs
  let r = $run + 1
  set run = "$&r"

  if r lt 4.5
    * written waveform: 12 rising edges of out, constant pins
    set nst = 12
    let period = 53
    let late = 0
    let outhigh = $vhi
    set pins = ( $vhi $vhi 0 $vhi 0 $vhi )
    if r eq 2
      let late = 1
    end
    if r eq 3
      let outhigh = 0
    end
    if r eq 4
      let period = 52
      set pins = ( 0 0 $vhi 0 $vhi 0 )
    end
    echo "Title: divider period check" > div_selftest.raw
    echo "Date: none" >> div_selftest.raw
    echo "Plotname: Transient Analysis" >> div_selftest.raw
    echo "Flags: real" >> div_selftest.raw
    echo "No. Variables: 8" >> div_selftest.raw
    echo "No. Points: 49" >> div_selftest.raw
    echo "Variables:" >> div_selftest.raw
    echo "	0	time	time" >> div_selftest.raw
    set idx = 1
    foreach name v(out) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0)
      echo "	$idx	$name	voltage" >> div_selftest.raw
      let nidx = $idx + 1
      set idx = "$&nidx"
    end
    echo "Values:" >> div_selftest.raw
    echo " 0	0" >> div_selftest.raw
    echo "	0" >> div_selftest.raw
    foreach pv $pins
      echo "	$pv" >> div_selftest.raw
    end
    let point = 1
    let j = 0
    while j lt 12
      let trise = (j + 1)*period*1e-9
      if j eq 7
        let trise = trise + late*1e-9
      end
      let thigh = 0.2*period*1e-9
      if j - 2*floor(j/2) gt 0.5
        let thigh = 0.6*period*1e-9
      end
      let tp1 = trise
      let tp2 = trise + 10e-12
      let tp3 = trise + thigh
      let tp4 = trise + thigh + 10e-12
      let vp1 = 0
      let vp2 = outhigh
      let vp3 = outhigh
      let vp4 = 0
      foreach q 1 2 3 4
        let tq = tp$q
        let vq = vp$q
        echo " $&point	$&tq" >> div_selftest.raw
        echo "	$&vq" >> div_selftest.raw
        foreach pv $pins
          echo "	$pv" >> div_selftest.raw
        end
        let point = point + 1
      end
      let j = j + 1
    end
    load div_selftest.raw
  else
    if r lt 6.5
      set cyc = $ncyc
      set nst = $nstate_all
    else
      set cyc = $ncyc_scan
      set nst = $nstate_scan
    end
    let dt = 1/$fnow/50
    let tstop = ($cyc + 12)/$fnow + 4e-9
    set dts = "$&dt"
    set tstops = "$&tstop"
    alterparam fin = $fnow
    reset
    tran $dts $tstops 0 $dts uic
  end

  * rising edges of out, counted first so that no measure runs off the end
  let hi = v(out) gt $half
  let npt = length(hi)
  let up = hi[1,npt-1] - hi[0,npt-2]
  let nedges = floor(mean(up gt 0.5)*(npt - 1) + 0.5)
  if nedges gt 120
    let nedges = 120
  end
  let edges = vector(120)*0
  let lost = 0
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

  * each period against the modulus that the register took one edge earlier
  let best = vector(14)*0
  let wrong = 0
  let checked = 0
  let runlen = 0
  let lastn = 0
  let changes = 0
  let bestchanges = 0
  let period_in = 1/$fnow
  let i = $nstart + 1
  while i lt nedges - 1
    let tread = edges[i-1]
    foreach pin ext p4 p3 p2 p1 p0
      let pv = -1
      meas tran pv find v($pin) at=$&tread > /dev/null
      if pv lt 0
        let lost = lost + 1
      end
      let bit_$pin = pv gt $half
    end
    let expect = 16 + 16*bit_ext + 16*bit_p4 + 8*bit_p3 + 4*bit_p2 + 2*bit_p1 + bit_p0
    let measured = (edges[i+1] - edges[i])/period_in
    let checked = checked + 1
    let ok = abs(measured - expect) lt 0.25
    if ok lt 0.5
      let wrong = wrong + 1
      let tbad = edges[i]
      echo "  run $run: period at $&tbad s is $&measured input cycles, expected $&expect"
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
          if best[slot] lt runlen
            let best[slot] = runlen
          end
        end
      end
      if changes gt bestchanges
        let bestchanges = changes
      end
    end
    let i = i + 1
  end

  * coverage: twelve changes in a row, four periods of each modulus, and
  * cnt8 at exactly in/8 in the closing count-mode block
  let shortfall = 0
  if r gt 4.5
    if bestchanges lt 12
      let shortfall = shortfall + 12 - bestchanges
    end
  end
  if r gt 4.5
    if r lt 6.5
      let j = 0
      while j lt 14
        if best[j] lt 4
          let shortfall = shortfall + 4 - best[j]
        end
        let j = j + 1
      end
      let tcount = 1
      if nedges gt 3
        let tcount = edges[nedges-3]
      end
      let hic = v(cnt8) gt $half
      let upc = (hic[1,npt-1] - hic[0,npt-2]) gt 0.5
      let tlate = time[1,npt-1] gt tcount
      let ncount = floor(mean(upc*tlate)*(npt - 1) + 0.5)
      let c1 = 0
      let c5 = 0
      if ncount ge 5
        meas tran c1 when v(cnt8)=$half rise=1 td=$&tcount > /dev/null
        meas tran c5 when v(cnt8)=$half rise=5 td=$&tcount > /dev/null
      end
      let cntratio = (c5 - c1)/4/period_in
      if abs(cntratio - 8) gt 0.01
        let shortfall = shortfall + 1
        echo "  run $run: cnt8 period is $&cntratio input cycles in count mode"
      end
    end
  end
  let runerrors = wrong + shortfall + lost
  let expected_edges = $nst - $nstart
  if checked lt expected_edges - 3
    let runerrors = runerrors + expected_edges - 3 - checked
  end
  echo "run $run at $fnow Hz: $&checked periods checked, $&wrong wrong, coverage short by $&shortfall"

  if r lt 4.5
    * the known answers of the written waveforms
    let pass = 0
    if r eq 1
      let pass = (wrong eq 0) * (checked eq 7)
    end
    if r eq 2
      let pass = wrong eq 2
    end
    if r eq 3
      let pass = runerrors gt 0
    end
    if r eq 4
      let pass = (wrong eq 7) * (checked eq 7)
    end
    if pass lt 0.5
      let nf = $selftest_failed + 1
      set selftest_failed = "$&nf"
      echo "period check failed on written waveform $run"
    end
  else
    if r lt 6.5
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
      let fg = $fnow/1e9
      set fmax_ok = "$&fg"
    end
  end
end

let e = $errors_main + $selftest_failed
echo "errors = $&e"
echo "fmax_ok_ghz = $fmax_ok"
quit
.endc

.end
