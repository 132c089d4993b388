First divider cell, highest input frequency dividing by 2 and by 3
* ============================================================================
* div_top.sp                first divider cell top input frequency
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* swallowbit 0 holds the cell at 2, 1 holds it at 3 in every output period.
* pick 1 builds the ring at its fastest band and tap in place of the pulse.

.include $ROOT/spice/vco.sp

.param pick       = 0
.param fin        = 7.5e9
.param swallowbit = 0
.param edge       = {min(20p, 0.2/fin)}
.csparam vddv     = {vdd}
.csparam wirev    = {cwire}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The CML tail comes from the bias block at tap 0, as in the loop.

vdd    vdd    0      {vdd}
xbias  en     tap3   tap2   tap1   tap0   icp_ref ncml vset  vdd  0  bias
ren    vdd    en     {1k*rfactor}                    $ logic output resistance
rtap3  tap3   0      {1k*rfactor}                    $ logic output resistance
rtap2  tap2   0      {1k*rfactor}                    $ logic output resistance
rtap1  tap1   0      {1k*rfactor}                    $ logic output resistance
rtap0  tap0   0      {1k*rfactor}                    $ logic output resistance
rpump  icp_ref 0     {10k*rfactor}                   $ stands in for the pump input

* ----------------------------------------------------------------------------
* Pulse input
* ----------------------------------------------------------------------------
* The trapezoid of a pulse source, written as an expression of time so that
* it sets no breakpoints, reaches the cell through the ring's tap inverter
* and 10 Ohm of wire. Its edges shorten above 10 GHz to keep a flat top.

.if (pick < 0.5)
bsrc   src0   0      v = {vdd}*max(0, min(1, min((time*fin - floor(time*fin))/fin/edge, (0.5/fin + edge - (time*fin - floor(time*fin))/fin)/edge)))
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
* The ring's top frequency at the corner is what the first cell must divide
* during the gain counts at band 0 and tap 8.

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
Cin    in     0      {cwire}                         $ wire load

* ----------------------------------------------------------------------------
* First cell, its converter and the second cell as load
* ----------------------------------------------------------------------------
* The second cell divides by 2 with its mod input low, as its own load.

X1     in     swallow swallowb rst  ncml  f1    f1b   vdd 0  div23_cml
X2     f1     f1b    clk2   vdd   0      cml2cmos
X3     clk2   mod3   p1     enable rst   clk3  mod2  vdd 0  div23_tspc

vswal  swsrc  0      {swallowbit*vdd}
vswalb swbsrc 0      {(1 - swallowbit)*vdd}
rswal  swsrc  swallow  {1k*rfactor}                  $ control logic output
rswalb swbsrc swallowb {1k*rfactor}                  $ control logic output
rrst   rst    0      {1k*rfactor}                    $ reset released
renab  vdd    enable {1k*rfactor}                    $ second cell enabled
rp1    p1     0      {1k*rfactor}                    $ second cell at 2
rmod3  mod3   0      {1k*rfactor}                    $ no swallow request

Cswal  swallow  0    {cwire}                         $ wire load
Cswalb swallowb 0    {cwire}                         $ wire load
Crst   rst    0      {cwire}                         $ wire load
Cenab  enable 0      {cwire}                         $ wire load
Cp1    p1     0      {cwire}                         $ wire load
Cmod3  mod3   0      {cwire}                         $ wire load
Cen    en     0      {cwire}                         $ wire load
Ctap3  tap3   0      {cwire}                         $ wire load
Ctap2  tap2   0      {cwire}                         $ wire load
Ctap1  tap1   0      {cwire}                         $ wire load
Ctap0  tap0   0      {cwire}                         $ wire load
Cicp   icp_ref 0     {cwire}                         $ wire load
Cvset  vset   0      {cwire}                         $ wire load
Cncml  ncml   0      {2f*cfactor}                    $ tail bias line

* ----------------------------------------------------------------------------
* Known waveform for the period check
* ----------------------------------------------------------------------------
* A pulse of three input periods, read by the same check as the cell.

vknown known  0      pulse(0 {vdd} 1n 10p 10p {1.5/fin} {3/fin})
Cknown known  0      {cwire}

* The bias nodes start near their settled levels, as in the divider bench.
.ic v(ncml)={(0.66 + 0.45*(rfactor - 1))*vdd} v(x1.tailbias)={(0.66 + 0.45*(rfactor - 1))*vdd}
.ic v(xbias.vn)={(0.49 + 0.2*(rfactor - 1))*vdd} v(xbias.vp)={0.53*vdd}
.ic v(x1.vref)={vdd-0.15} v(x1.vmid)={0.48*vdd}

.options method=trap rshunt=1e12 klu

.control
set noaskquit
setplot const

* Comparisons are written gt and lt, because < and > on a control line
* redirect its output to a file.

echo "div_top corner: supply $&vddv V, cwire $&wirev F, schematic leaves"

let h = vddv/2
set half = "$&h"

* ----------------------------------------------------------------------------
* Ring run
* ----------------------------------------------------------------------------
* The ring runs for 1.2 ns at 2 ps steps, and its period is read over the
* four input edges after 0.5 ns.

let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
set cpu_start = "$&cpu_ns"
alterparam pick = 1
reset
tran 2p 1.2n 0 2p uic
let npt = length(time)
let inv = v(in)
let inup = (inv[0,npt-2] lt $half)*(inv[1,npt-1] ge $half)
let nskip = floor(mean(inup*(time[1,npt-1] lt 0.5e-9))*(npt - 1) + 0.5)
let na = nskip + 1
let nb = nskip + 5
let ta = -1
let tb = -1
meas tran ta when v(in)=$half rise=$&na > /dev/null
meas tran tb when v(in)=$half rise=$&nb > /dev/null
let fring = 0
if ta gt 0
  if tb gt ta
    let fring = 4/(tb - ta)
  end
end
set s_fring = "$&fring"
destroy all
setplot const
let fring = $s_fring
if fring lt 1e9
  echo "Error: the ring did not start"
  quit 1
end
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_ring = (cpu_ns - $cpu_start)*1e-9
echo "ring at band 0 and tap 8: $&fring Hz, cpu $&cpu_ring s"
alterparam pick = 0

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Each point runs the cell at 2 and then at 3. 7.5 GHz must pass, 30 GHz is
* taken as failing once run, and six halvings between them leave 0.35 GHz.
* The search assumes that the cell fails at every frequency above its first
* failure, which the log of every point shows.
*
* The check starts 2 ns into each run. At ff and -40 C the cell's output
* first toggles 1.5 ns after the start, and its period then settles over a
* few more output periods.

let settle = 2e-9
let nout = 12
set sim_failed = 0
set selftest_failed = 0
let flow = 7.5e9
let fhigh = 30e9

compose plan values 7.5e9 30e9 0 0 0 0 0 0
let npoints = length(plan)
let k = 0
while k lt npoints
  let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
  set cpu_start = "$&cpu_ns"

  if k gt 1.5
    let fnow = (flow + fhigh)/2
  else
    let fnow = plan[k]
  end
  set s_freq = "$&fnow"
  set s_point_wrong = 0

  foreach modulus 2 3
    let bit = $modulus - 2
    alterparam fin = $s_freq
    alterparam swallowbit = $&bit
    reset
    let dt = 1/fnow/50
    let tstop = settle + (nout + 3)*$modulus/fnow
    set s_dt = "$&dt"
    set s_tstop = "$&tstop"
    tran $s_dt $s_tstop 0 $s_dt uic

    let npt = length(time)
    let tlast = time[npt-1]
    if tlast lt tstop*0.9999
      echo "point $&k: the transient stopped at $&tlast s"
      set sim_failed = 1
    end

    * Period check, on the known pulse first at the first point
    set probes = ( clk2 )
    let nknown = 0
    if k lt 0.5
      if $modulus eq 3
        set probes = ( known known clk2 )
        let nknown = 2
      end
    end
    let probe_index = 0
    foreach probe $probes
      let expect = $modulus
      if probe_index lt nknown
        let expect = 3 - probe_index
      end

      let sig = v($probe)
      let hi = sig gt $half
      let up = hi[1,npt-1] - hi[0,npt-2]
      let nskip = floor(mean((up gt 0.5)*(time[1,npt-1] lt settle))*(npt - 1) + 0.5)
      let nedges = floor(mean(up gt 0.5)*(npt - 1) + 0.5) - nskip
      let wrong = 0
      if nedges lt nout + 1
        let wrong = nout + 1 - nedges
      end
      let j = 1
      while j lt nout + 0.5
        if j lt nedges
          let ra = nskip + j
          let rb = nskip + j + 1
          let ta = -1
          let tb = -1
          meas tran ta when v($probe)=$half rise=$&ra > /dev/null
          meas tran tb when v($probe)=$half rise=$&rb > /dev/null
          if tb gt ta
            if abs((tb - ta)*fnow - expect) gt 0.25
              let wrong = wrong + 1
              let periods = (tb - ta)*fnow
              echo "    period $&j from $&ta s: $&periods input periods"
            end
          else
            let wrong = wrong + 1
          end
        end
        let j = j + 1
      end

      if probe_index lt 0.5
        if nknown gt 0.5
          if wrong gt 0
            echo "Error: the period check reads $&wrong wrong periods on the known pulse of 3"
            set selftest_failed = 1
          end
        end
      end
      if probe_index gt 0.5
        if probe_index lt nknown
          if wrong lt nout
            echo "Error: the period check passes the known pulse of 3 as 2"
            set selftest_failed = 1
          end
        end
      end
      if probe_index gt nknown - 0.5
        let pw = $s_point_wrong + wrong
        set s_point_wrong = "$&pw"
        echo "  point $&k at $&fnow Hz, modulus $modulus: $&nedges edges, $&wrong wrong periods"
      end
      let probe_index = probe_index + 1
    end
    destroy all
    setplot const
  end
  let point_wrong = $s_point_wrong

  * Bisection step
  if k lt 0.5
    if point_wrong gt 0
      echo "the cell fails at 7.5 GHz"
      let fhigh = 7.5e9
      let flow = 0
      let k = npoints
    end
  else
    if k lt 1.5
      if point_wrong lt 1
        echo "the cell divides at 30 GHz, so the figure is a lower bound"
        let flow = 30e9
        let k = npoints
      end
    else
      if point_wrong gt 0
        let fhigh = fnow
      else
        let flow = fnow
      end
    end
  end

  let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
  let cpu_point = (cpu_ns - $cpu_start)*1e-9
  echo "point $&k cpu $&cpu_point s"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.

let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9
if $sim_failed gt 0
  echo "Error: a transient failed, no figures"
  quit 1
end
if $selftest_failed gt 0
  echo "Error: the period check failed its known pulse, no figures"
  quit 1
end
let ftop_cell = flow/1e9
let margin = (flow/fring - 1)*100
let fring_ghz = fring/1e9
echo "first failing frequency $&fhigh Hz"
echo "fring_top_ghz = $&fring_ghz"
echo "ftop_cell_ghz = $&ftop_cell"
echo "top_margin_pct = $&margin"
echo "cpu_s = $&cpu_s"
quit 0
.endc

.end
