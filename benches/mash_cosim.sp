MASH 1-1 modulator co-simulated in d_cosim at 250 MHz
* ============================================================================
* mash_cosim.sp             MASH 1-1 co-simulation bench at 250 MHz
* ============================================================================

.include $ROOT/spice/mash11_cosim.sp

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* The clock source falls at 2 ns and every 4 ns after, so clk rises there.
* Reset is asserted at 1 ns and released at 20 ns, away from the clock edges.
* Icarus sees no edge on a reset that is already low at time zero, so the
* reset is driven high first.

Vdd      vdd     0 {vdd}
Vclk     clk_src 0 pulse({vdd} 0 2n 20p 20p 1.98n 4n)
Vrst     rst_src 0 pwl(0 0 1n 0 1.02n {vdd} 20n {vdd} 20.02n 0)

Nclk_p   clk     clk_src vdd vdd pmos_lvt l=20n nfin=2    $ divider output stage
Nclk_n   clk     clk_src 0   0   nmos_lvt l=20n nfin=2    $ divider output stage
Nrst_p   rst_n   rst_src vdd vdd pmos_lvt l=20n nfin=2    $ register output stage
Nrst_n   rst_n   rst_src 0   0   nmos_lvt l=20n nfin=2    $ register output stage

Cclk     clk     0 {cwire}
Crst     rst_n   0 {cwire}

* ----------------------------------------------------------------------------
* Modulator, n_int 30 and frac 52429 (0xCCCD)
* ----------------------------------------------------------------------------

Xmash clk rst_n vdd vdd vdd vdd 0
+ vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 vdd
+ p4 p3 p2 p1 p0 ext vdd 0 mash11_cosim

* ----------------------------------------------------------------------------
* Divider inputs
* ----------------------------------------------------------------------------

Np4_p    p4_in   p4  vdd vdd pmos_lvt l=20n nfin=2        $ divider modulus input
Np4_n    p4_in   p4  0   0   nmos_lvt l=20n nfin=2        $ divider modulus input
Np3_p    p3_in   p3  vdd vdd pmos_lvt l=20n nfin=2        $ divider modulus input
Np3_n    p3_in   p3  0   0   nmos_lvt l=20n nfin=2        $ divider modulus input
Np2_p    p2_in   p2  vdd vdd pmos_lvt l=20n nfin=2        $ divider modulus input
Np2_n    p2_in   p2  0   0   nmos_lvt l=20n nfin=2        $ divider modulus input
Np1_p    p1_in   p1  vdd vdd pmos_lvt l=20n nfin=2        $ divider modulus input
Np1_n    p1_in   p1  0   0   nmos_lvt l=20n nfin=2        $ divider modulus input
Np0_p    p0_in   p0  vdd vdd pmos_lvt l=20n nfin=2        $ divider modulus input
Np0_n    p0_in   p0  0   0   nmos_lvt l=20n nfin=2        $ divider modulus input
Next_p   ext_in  ext vdd vdd pmos_lvt l=20n nfin=2        $ divider modulus input
Next_n   ext_in  ext 0   0   nmos_lvt l=20n nfin=2        $ divider modulus input

Cp4      p4      0 {cwire}
Cp3      p3      0 {cwire}
Cp2      p2      0 {cwire}
Cp1      p1      0 {cwire}
Cp0      p0      0 {cwire}
Cext     ext     0 {cwire}
Cp4_in   p4_in   0 {cwire}
Cp3_in   p3_in   0 {cwire}
Cp2_in   p2_in   0 {cwire}
Cp1_in   p1_in   0 {cwire}
Cp0_in   p0_in   0 {cwire}
Cext_in  ext_in  0 {cwire}

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------
* The first modulated modulus follows the third clk edge after the release
* (rise 8), and the two edges before it must still show count mode (N = 32).
* Over L cycles from reset the sum of d differs from L*frac/65536 by less
* than one, so the mean of N must lie within 1/L of 30 + 52429/65536.

.control
tran 1p 1232n 0 2p

let supply   = v(vdd)[0]
echo "mash_cosim run at a supply of $&supply V"
let half     = supply / 2
let low_max  = 0.1 * supply
let high_min = 0.9 * supply
let n_int    = 30
let frac     = 52429
let first    = 8
let cycles   = 300

let errors   = 0
let n_sum    = 0
let acc1     = 0
let acc2     = 0
let carry2_before = 0
let k        = -2

while k lt cycles

  * clk edge
  let rise  = first + k
  let tedge = -1
  meas tran tedge when v(clk)=$&half rise=$&rise > /dev/null
  if tedge lt 0
    let errors = errors + 1
    let tedge  = 0
  end
  let tsample = tedge + 1n

  * modulus bits 1.0 ns after the edge
  let p_code = 0
  foreach node p4 p3 p2 p1 p0 ext
    let level = -1
    meas tran level find v($node) at=$&tsample > /dev/null
    if level lt 0
      let errors = errors + 1
    end
    if (level gt low_max) and (level lt high_min)
      let errors = errors + 1
    end
    let p_code = 2*p_code + (level gt half)
  end

  * decode, ext being the last bit read
  let ext_bit = p_code - 2*floor(p_code / 2)
  let p_code  = floor(p_code / 2)
  let modulus = 16 + p_code + 16*ext_bit
  if (ext_bit eq 0) and (p_code ge 16)
    let errors = errors + 1
  end

  * reference modulator
  if k lt 0
    let expected = 32
  else
    let acc1     = acc1 + frac
    let carry1   = acc1 ge 65536
    let acc1     = acc1 - 65536*carry1
    let acc2     = acc2 + acc1
    let carry2   = acc2 ge 65536
    let acc2     = acc2 - 65536*carry2
    let expected = n_int + carry1 + carry2 - carry2_before
    let carry2_before = carry2
    let n_sum    = n_sum + modulus
    if (modulus lt 19) or (modulus gt 32)
      let errors = errors + 1
    end
  end

  if modulus ne expected
    let errors = errors + 1
  end
  let k = k + 1
end

* settling of the first modulated cycle, where ext falls
let tedge  = -1
let tvalid = -1
meas tran tedge when v(clk)=$&half rise=$&first > /dev/null
meas tran tvalid when v(ext)=$&low_max fall=1 > /dev/null
let settle_ns = (tvalid - tedge) / 1n
if (tedge lt 0) or (tvalid lt 0) or (settle_ns gt 1)
  let errors = errors + 1
end

* mean against the fractional channel
let mean_n = n_sum / cycles
let target = n_int + frac / 65536
if abs(mean_n - target) ge 1 / cycles
  let errors = errors + 1
end

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9

echo "cosim_mean_n = $&mean_n"
echo "cosim_settle_ns = $&settle_ns"
echo "cosim_errors = $&errors"
echo "cpu_s = $&cpu_s"
.endc

.end
