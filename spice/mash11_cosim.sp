* ============================================================================
* mash11_cosim.sp           MASH 1-1 logic in d_cosim with output drivers
* ============================================================================

.subckt mash11_cosim clk rst_n n4 n3 n2 n1 n0
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ p4 p3 p2 p1 p0 ext vdd vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

ain [%vd(clk vss) %vd(rst_n vss) %vd(n4 vss) %vd(n3 vss) %vd(n2 vss)
+ %vd(n1 vss) %vd(n0 vss) %vd(f15 vss) %vd(f14 vss) %vd(f13 vss)
+ %vd(f12 vss) %vd(f11 vss) %vd(f10 vss) %vd(f9 vss) %vd(f8 vss)
+ %vd(f7 vss) %vd(f6 vss) %vd(f5 vss) %vd(f4 vss) %vd(f3 vss)
+ %vd(f2 vss) %vd(f1 vss) %vd(f0 vss)]
+ [clk_d rst_n_d n4_d n3_d n2_d n1_d n0_d f15_d f14_d f13_d f12_d f11_d
+ f10_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d] mash11_in
.model mash11_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
* Icarus takes the inputs, then the outputs, in the port order of mash11,
* each bus with its most significant bit first. The image path is written
* with $ROOT, which a deck run outside signoff must replace, and ngspice
* passes it to Icarus in lower case.
* The output delay of 900 ps, with 1 ps in the input bridge, the 25 ps
* bridge edge and the driver, places the change of p and ext late in the
* 1.0 ns that the divider allows, so that the divider sees the latest change
* that the logic may make. They settle 0.926 to 0.932 ns after the clk edge
* over tt, ss and ff (cosim_settle_ns of the mash_cosim bench, schematic).

amash [clk_d rst_n_d n4_d n3_d n2_d n1_d n0_d f15_d f14_d f13_d f12_d f11_d
+ f10_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ [p4_d p3_d p2_d p1_d p0_d ext_d] mash11_image
.model mash11_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mash11.vvp"] delay=900p

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

aout [p4_d p3_d p2_d p1_d p0_d ext_d]
+ [%vd(p4_logic vss) %vd(p3_logic vss) %vd(p2_logic vss) %vd(p1_logic vss)
+ %vd(p0_logic vss) %vd(ext_logic vss)] mash11_out
.model mash11_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=25p t_fall=25p

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* Junctions as the leaf cells' symbols give them, for two fins.

.param area2 = {2 * 27e-9 * 27e-9}
.param edge2 = {(2 + 2) * 27e-9}

Np4_1p p4_bar p4_logic vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np4_1n p4_bar p4_logic vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np4_2p p4     p4_bar   vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np4_2n p4     p4_bar   vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive

Np3_1p p3_bar p3_logic vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np3_1n p3_bar p3_logic vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np3_2p p3     p3_bar   vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np3_2n p3     p3_bar   vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive

Np2_1p p2_bar p2_logic vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np2_1n p2_bar p2_logic vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np2_2p p2     p2_bar   vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np2_2n p2     p2_bar   vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive

Np1_1p p1_bar p1_logic vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np1_1n p1_bar p1_logic vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np1_2p p1     p1_bar   vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np1_2n p1     p1_bar   vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive

Np0_1p p0_bar p0_logic vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np0_1n p0_bar p0_logic vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np0_2p p0     p0_bar   vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive
Np0_2n p0     p0_bar   vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}      $ standard-cell drive

Next_1p ext_bar ext_logic vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}   $ standard-cell drive
Next_1n ext_bar ext_logic vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}   $ standard-cell drive
Next_2p ext     ext_bar   vdd vdd pmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}   $ standard-cell drive
Next_2n ext     ext_bar   vss vss nmos_lvt l=20n nfin=2 asej={area2} adej={area2} psej={edge2} pdej={edge2}   $ standard-cell drive

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cp4_logic  p4_logic  vss {cwire}
Cp3_logic  p3_logic  vss {cwire}
Cp2_logic  p2_logic  vss {cwire}
Cp1_logic  p1_logic  vss {cwire}
Cp0_logic  p0_logic  vss {cwire}
Cext_logic ext_logic vss {cwire}
Cp4_bar    p4_bar    vss {cwire}
Cp3_bar    p3_bar    vss {cwire}
Cp2_bar    p2_bar    vss {cwire}
Cp1_bar    p1_bar    vss {cwire}
Cp0_bar    p0_bar    vss {cwire}
Cext_bar   ext_bar   vss {cwire}

.ends mash11_cosim
