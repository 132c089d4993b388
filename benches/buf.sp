buf bench, duty cycle and power into the tile clock load
* ============================================================================
* buf.sp                    output buffer duty cycle and power
* ============================================================================

.param period_lo = 200p
.param period_hi = {1/7.5g}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd      vdd      0        pwl(0 0 200p {vdd})
vbuf_hi  vdd      vdd_hi   0

* ----------------------------------------------------------------------------
* Drive, buffers and loads at 5.0 and 7.5 GHz
* ----------------------------------------------------------------------------
* Each source inverter is sized like the ring's tap inverter, so the buffer
* sees the edge and source impedance that it has in the loop.
vclk_lo  clk_lo   0        pulse(0 {vdd} 0 20p 20p {period_lo/2 - 20p} {period_lo})
Ntap_lp  tap_lo   clk_lo   vdd      vdd      pmos_lvt l=20n nfin=2
Ntap_ln  tap_lo   clk_lo   0        0        nmos_lvt l=20n nfin=2
Xbuf_lo  tap_lo   out_lo   vdd      0        buf
Cload_lo out_lo   0        {50f*cfactor}

vclk_hi  clk_hi   0        pulse(0 {vdd} 0 20p 20p {period_hi/2 - 20p} {period_hi})
Ntap_hp  tap_hi   clk_hi   vdd      vdd      pmos_lvt l=20n nfin=2
Ntap_hn  tap_hi   clk_hi   0        0        nmos_lvt l=20n nfin=2
Xbuf_hi  tap_hi   out_hi   vdd_hi   0        buf
Cload_hi out_hi   0        {50f*cfactor}

* ----------------------------------------------------------------------------
* Known-answer signals for the duty measurement
* ----------------------------------------------------------------------------
vref40   ref40    0        pulse(0 {vdd} 0 20p 20p {0.4*period_lo - 20p} {period_lo})
vref60   ref60    0        pulse(0 {vdd} 0 20p 20p {0.6*period_hi - 20p} {period_hi})

* The run powers up from zero with the supply ramp and skips the operating
* point.
.options method=trap

.control
set ok = 1
tran 1p 4.2n uic

let vsup = v(vdd)[length(v(vdd)) - 1]
let half = vsup/2
echo "corner vdd $&vsup V"
let per_lo = 200p
let per_hi = 1/7.5g

* ----------------------------------------------------------------------------
* Duty over cycles 6 to 15, from crossings at vdd/2
* ----------------------------------------------------------------------------
let duty = vector(4)
let period = vector(4)
let index = 0
foreach sig ref40 ref60 out_lo out_hi
  let rise_first = -1
  let rise_last = -1
  meas tran rise_first when v($sig)=$&half rise=6
  meas tran rise_last when v($sig)=$&half rise=16
  if rise_first < 0 or rise_last < 0
    echo "Error: no edges on $sig"
    set ok = 0
  else
    let high = 0
    let k = 6
    while k < 16
      let t_rise = -1
      let t_fall = -1
      meas tran t_rise when v($sig)=$&half rise=$&k
      meas tran t_fall when v($sig)=$&half fall=1 td=$&t_rise
      if t_rise < 0 or t_fall < 0
        echo "Error: missing edge on $sig"
        set ok = 0
      end
      let high = high + t_fall - t_rise
      let k = k + 1
    end
    let duty[index] = 100*high/(rise_last - rise_first)
    let period[index] = (rise_last - rise_first)/10
    if index = 3
      meas tran ibuf avg i(vbuf_hi) from=$&rise_first to=$&rise_last
    end
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Checks on the measurement
* ----------------------------------------------------------------------------
if abs(duty[0] - 40) > 0.2 or abs(duty[1] - 60) > 0.2
  echo "Error: duty measurement fails its 40% and 60% references"
  set ok = 0
end
if abs(period[0]/per_lo - 1) > 0.005 or abs(period[2]/per_lo - 1) > 0.005
  echo "Error: 5.0 GHz period not seen"
  set ok = 0
end
if abs(period[1]/per_hi - 1) > 0.005 or abs(period[3]/per_hi - 1) > 0.005
  echo "Error: 7.5 GHz period not seen"
  set ok = 0
end

* worst of two values, checked in both orders
compose check_a values 44 53
compose check_b values 53 44
if vecmax(abs(check_a - 50)) ne 6 or vecmax(abs(check_b - 50)) ne 6
  echo "Error: worst-case selection"
  set ok = 0
end

let duty_lo = duty[2]
let duty_hi = duty[3]
let duty_buf = vector(2)
let duty_buf[0] = duty_lo
let duty_buf[1] = duty_hi
let worst = vecmax(abs(duty_buf - 50))
let power = ibuf*vsup*1e3

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9

if $ok = 1
  echo "duty_5g0_pct = $&duty_lo"
  echo "duty_7g5_pct = $&duty_hi"
  echo "duty_err_pct = $&worst"
  echo "power_mw = $&power"
  echo "cpu_s = $&cpu_s"
else
  echo "Error: buf bench failed, no figures"
end
.endc
.end
