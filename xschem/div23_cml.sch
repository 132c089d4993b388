v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div23_cml.sch             CML 2/3 cell, input against vmid
============================================================} -40 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=swallow}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=swallowb}
C {ipin.sym} -300 -110 0 0 {name=p9 lab=rst}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=ncml}
C {opin.sym} -300 -50 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -20 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 10 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p8 lab=vss}
T {bias, vmid and vref} 240 -90 0 0 0.3 0.3 {}
L 4 240 -66 540 -66 {}
C {resistor.sym} 300 0 0 0 {name=Rfilter value="\{20k*rfactor\}"}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=ncml}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=tailbias}
T {20k with 20 fF keeps tail kicks off ncml} 314 14 0 0 0.2 0.2 {}
C {capacitor.sym} 300 170 0 0 {name=Cfilter value=\{20f*cfactor\}}
C {lab_pin.sym} 300 140 0 1 {name=l3 lab=tailbias}
C {lab_pin.sym} 300 200 0 1 {name=l4 lab=vss}
T {pole near 400 MHz} 314 184 0 0 0.2 0.2 {}
C {pfet.sym} 300 340 0 0 {name=Nmidp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 340 0 0 {name=l5 lab=vmid}
C {lab_pin.sym} 320 310 0 1 {name=l6 lab=vmid}
C {lab_pin.sym} 320 370 0 1 {name=l7 lab=vdd}
N 320 340 430 340 {lab=vdd}
C {lab_pin.sym} 430 340 0 1 {name=l8 lab=vdd}
T {one fin each: self-biased at the switching point} 240 384 0 0 0.2 0.2 {}
C {nfet.sym} 300 510 0 0 {name=Nmidn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 510 0 0 {name=l9 lab=vmid}
C {lab_pin.sym} 320 480 0 1 {name=l10 lab=vmid}
C {lab_pin.sym} 320 540 0 1 {name=l11 lab=vss}
N 320 510 430 510 {lab=vss}
C {lab_pin.sym} 430 510 0 1 {name=l12 lab=vss}
T {one fin, matches the tap inverter ratio} 240 554 0 0 0.2 0.2 {}
C {capacitor.sym} 300 680 0 0 {name=Cmid value=\{50f*cfactor\}}
C {lab_pin.sym} 300 650 0 1 {name=l13 lab=vmid}
C {lab_pin.sym} 300 710 0 1 {name=l14 lab=vss}
T {holds vmid against the pair kick} 314 694 0 0 0.2 0.2 {}
C {resistor.sym} 300 850 0 0 {name=Rref value="\{2k*rfactor\}"}
C {lab_pin.sym} 300 820 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 880 0 1 {name=l16 lab=vref}
T {same value as the latch loads} 314 864 0 0 0.2 0.2 {}
C {nfet.sym} 300 1020 0 0 {name=Nref model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 280 1020 0 0 {name=l17 lab=tailbias}
C {lab_pin.sym} 320 990 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 320 1050 0 1 {name=l19 lab=vss}
N 320 1020 430 1020 {lab=vss}
C {lab_pin.sym} 430 1020 0 1 {name=l20 lab=vss}
T {half the tail fins put vref half a swing down} 240 1064 0 0 0.2 0.2 {}
C {capacitor.sym} 760 0 0 0 {name=Cref value=\{50f*cfactor\}}
C {lab_pin.sym} 760 -30 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 760 30 0 1 {name=l22 lab=vss}
T {holds vref against the gates it feeds} 774 14 0 0 0.2 0.2 {}
T {input pair and clock buffer} 1160 -90 0 0 0.3 0.3 {}
L 4 1160 -66 1460 -66 {}
C {resistor.sym} 1220 0 0 0 {name=Rinp value="\{2k*rfactor\}"}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l24 lab=inb}
T {same swing as the latches, so vref centres it} 1234 14 0 0 0.2 0.2 {}
C {resistor.sym} 1220 170 0 0 {name=Rinn value="\{2k*rfactor\}"}
C {lab_pin.sym} 1220 140 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l26 lab=middrain}
T {matches the other load} 1234 184 0 0 0.2 0.2 {}
C {nfet.sym} 1220 340 0 0 {name=Nin model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1200 340 0 0 {name=l27 lab=in}
C {lab_pin.sym} 1240 310 0 1 {name=l28 lab=inb}
C {lab_pin.sym} 1240 370 0 1 {name=l29 lab=intail}
N 1240 340 1350 340 {lab=vss}
C {lab_pin.sym} 1350 340 0 1 {name=l30 lab=vss}
T {16 fins: whole tail at in high, light load on the tap} 1160 384 0 0 0.2 0.2 {}
C {nfet.sym} 1220 510 0 0 {name=Nmid model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1200 510 0 0 {name=l31 lab=vmid}
C {lab_pin.sym} 1240 480 0 1 {name=l32 lab=middrain}
C {lab_pin.sym} 1240 540 0 1 {name=l33 lab=intail}
N 1240 510 1350 510 {lab=vss}
C {lab_pin.sym} 1350 510 0 1 {name=l34 lab=vss}
T {matches the input device} 1160 554 0 0 0.2 0.2 {}
C {nfet.sym} 1220 680 0 0 {name=Nintail model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 1200 680 0 0 {name=l35 lab=tailbias}
C {lab_pin.sym} 1240 650 0 1 {name=l36 lab=intail}
C {lab_pin.sym} 1240 710 0 1 {name=l37 lab=vss}
N 1240 680 1350 680 {lab=vss}
C {lab_pin.sym} 1350 680 0 1 {name=l38 lab=vss}
T {12 fins at 40 nm mirror 150 uA} 1160 724 0 0 0.2 0.2 {}
C {resistor.sym} 1220 850 0 0 {name=Rclkp value="\{2k*rfactor\}"}
C {lab_pin.sym} 1220 820 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 880 0 1 {name=l40 lab=clk}
T {0.3 V clock swing} 1234 864 0 0 0.2 0.2 {}
C {resistor.sym} 1220 1020 0 0 {name=Rclkn value="\{2k*rfactor\}"}
C {lab_pin.sym} 1220 990 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 1050 0 1 {name=l42 lab=clkb}
T {matches the other load} 1234 1034 0 0 0.2 0.2 {}
C {nfet.sym} 1680 0 0 0 {name=Nclkp model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1660 0 0 0 {name=l43 lab=inb}
C {lab_pin.sym} 1700 -30 0 1 {name=l44 lab=clk}
C {lab_pin.sym} 1700 30 0 1 {name=l45 lab=clktail}
N 1700 0 1810 0 {lab=vss}
C {lab_pin.sym} 1810 0 0 1 {name=l46 lab=vss}
T {24 fins steer fully on half the swing} 1620 44 0 0 0.2 0.2 {}
C {nfet.sym} 1680 170 0 0 {name=Nclkn model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1660 170 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 1700 140 0 1 {name=l48 lab=clkb}
C {lab_pin.sym} 1700 200 0 1 {name=l49 lab=clktail}
N 1700 170 1810 170 {lab=vss}
C {lab_pin.sym} 1810 170 0 1 {name=l50 lab=vss}
T {matches the other clock device} 1620 214 0 0 0.2 0.2 {}
C {nfet.sym} 1680 340 0 0 {name=Nclktail model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 1660 340 0 0 {name=l51 lab=tailbias}
C {lab_pin.sym} 1700 310 0 1 {name=l52 lab=clktail}
C {lab_pin.sym} 1700 370 0 1 {name=l53 lab=vss}
N 1700 340 1810 340 {lab=vss}
C {lab_pin.sym} 1810 340 0 1 {name=l54 lab=vss}
T {12 fins at 40 nm mirror 150 uA} 1620 384 0 0 0.2 0.2 {}
T {F master (fb or x)} 2080 -90 0 0 0.3 0.3 {}
L 4 2080 -66 2380 -66 {}
C {resistor.sym} 2140 0 0 0 {name=Rfmp value="\{2k*rfactor\}"}
C {lab_pin.sym} 2140 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2140 30 0 1 {name=l56 lab=fmaster}
T {2k at 150 uA sets a 0.3 V swing} 2154 14 0 0 0.2 0.2 {}
C {resistor.sym} 2140 170 0 0 {name=Rfmn value="\{2k*rfactor\}"}
C {lab_pin.sym} 2140 140 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2140 200 0 1 {name=l58 lab=fmasterb}
T {matches the other load} 2154 184 0 0 0.2 0.2 {}
C {nfet.sym} 2140 340 0 0 {name=Nfm_fb model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2120 340 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 2160 310 0 1 {name=l60 lab=fmasterb}
C {lab_pin.sym} 2160 370 0 1 {name=l61 lab=fm_track}
N 2160 340 2270 340 {lab=vss}
C {lab_pin.sym} 2270 340 0 1 {name=l62 lab=vss}
T {24 fins, one side of the single-ended OR} 2080 384 0 0 0.2 0.2 {}
C {nfet.sym} 2140 510 0 0 {name=Nfm_x model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2120 510 0 0 {name=l63 lab=x}
C {lab_pin.sym} 2160 480 0 1 {name=l64 lab=fmasterb}
C {lab_pin.sym} 2160 540 0 1 {name=l65 lab=fm_track}
N 2160 510 2270 510 {lab=vss}
C {lab_pin.sym} 2270 510 0 1 {name=l66 lab=vss}
T {same size as the other OR input} 2080 554 0 0 0.2 0.2 {}
C {nfet.sym} 2140 680 0 0 {name=Nfm_ref model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2120 680 0 0 {name=l67 lab=vref}
C {lab_pin.sym} 2160 650 0 1 {name=l68 lab=fmaster}
C {lab_pin.sym} 2160 710 0 1 {name=l69 lab=fm_track}
N 2160 680 2270 680 {lab=vss}
C {lab_pin.sym} 2270 680 0 1 {name=l70 lab=vss}
T {48 fins match the two OR inputs} 2080 724 0 0 0.2 0.2 {}
C {nfet.sym} 2140 850 0 0 {name=Nfm_holdp model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 2120 850 0 0 {name=l71 lab=fmasterb}
C {lab_pin.sym} 2160 820 0 1 {name=l72 lab=fmaster}
C {lab_pin.sym} 2160 880 0 1 {name=l73 lab=fm_hold}
N 2160 850 2270 850 {lab=vss}
C {lab_pin.sym} 2270 850 0 1 {name=l74 lab=vss}
T {36 fins: hold gain wins while the clock steers partly (ss)} 2080 894 0 0 0.2 0.2 {}
C {nfet.sym} 2140 1020 0 0 {name=Nfm_holdn model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 2120 1020 0 0 {name=l75 lab=fmaster}
C {lab_pin.sym} 2160 990 0 1 {name=l76 lab=fmasterb}
C {lab_pin.sym} 2160 1050 0 1 {name=l77 lab=fm_hold}
N 2160 1020 2270 1020 {lab=vss}
C {lab_pin.sym} 2270 1020 0 1 {name=l78 lab=vss}
T {matches the other hold device} 2080 1064 0 0 0.2 0.2 {}
C {nfet.sym} 2600 0 0 0 {name=Nfm_clktrack model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2580 0 0 0 {name=l79 lab=clkb}
C {lab_pin.sym} 2620 -30 0 1 {name=l80 lab=fm_track}
C {lab_pin.sym} 2620 30 0 1 {name=l81 lab=fm_tail}
N 2620 0 2730 0 {lab=vss}
C {lab_pin.sym} 2730 0 0 1 {name=l82 lab=vss}
T {24 fins steer the tail with the 0.3 V clock} 2540 44 0 0 0.2 0.2 {}
C {nfet.sym} 2600 170 0 0 {name=Nfm_clkhold model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2580 170 0 0 {name=l83 lab=clk}
C {lab_pin.sym} 2620 140 0 1 {name=l84 lab=fm_hold}
C {lab_pin.sym} 2620 200 0 1 {name=l85 lab=fm_tail}
N 2620 170 2730 170 {lab=vss}
C {lab_pin.sym} 2730 170 0 1 {name=l86 lab=vss}
T {matches the track clock device} 2540 214 0 0 0.2 0.2 {}
C {nfet.sym} 2600 340 0 0 {name=Nfm_tail model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 2580 340 0 0 {name=l87 lab=tailbias}
C {lab_pin.sym} 2620 310 0 1 {name=l88 lab=fm_tail}
C {lab_pin.sym} 2620 370 0 1 {name=l89 lab=vss}
N 2620 340 2730 340 {lab=vss}
C {lab_pin.sym} 2730 340 0 1 {name=l90 lab=vss}
T {12 fins at 40 nm mirror 150 uA from ncml} 2540 384 0 0 0.2 0.2 {}
T {F slave} 3000 -90 0 0 0.3 0.3 {}
L 4 3000 -66 3300 -66 {}
C {resistor.sym} 3060 0 0 0 {name=Rfsp value="\{2k*rfactor\}"}
C {lab_pin.sym} 3060 -30 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3060 30 0 1 {name=l92 lab=outp}
T {2k at 150 uA sets a 0.3 V swing} 3074 14 0 0 0.2 0.2 {}
C {resistor.sym} 3060 170 0 0 {name=Rfsn value="\{2k*rfactor\}"}
C {lab_pin.sym} 3060 140 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3060 200 0 1 {name=l94 lab=outn}
T {matches the other load} 3074 184 0 0 0.2 0.2 {}
C {nfet.sym} 3060 340 0 0 {name=Nfs_p model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3040 340 0 0 {name=l95 lab=fmaster}
C {lab_pin.sym} 3080 310 0 1 {name=l96 lab=outn}
C {lab_pin.sym} 3080 370 0 1 {name=l97 lab=fs_track}
N 3080 340 3190 340 {lab=vss}
C {lab_pin.sym} 3190 340 0 1 {name=l98 lab=vss}
T {24 fins steer on the full master swing} 3000 384 0 0 0.2 0.2 {}
C {nfet.sym} 3060 510 0 0 {name=Nfs_n model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3040 510 0 0 {name=l99 lab=fmasterb}
C {lab_pin.sym} 3080 480 0 1 {name=l100 lab=outp}
C {lab_pin.sym} 3080 540 0 1 {name=l101 lab=fs_track}
N 3080 510 3190 510 {lab=vss}
C {lab_pin.sym} 3190 510 0 1 {name=l102 lab=vss}
T {matches the other track device} 3000 554 0 0 0.2 0.2 {}
C {nfet.sym} 3060 680 0 0 {name=Nfs_holdp model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 3040 680 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 3080 650 0 1 {name=l104 lab=outp}
C {lab_pin.sym} 3080 710 0 1 {name=l105 lab=fs_hold}
N 3080 680 3190 680 {lab=vss}
C {lab_pin.sym} 3190 680 0 1 {name=l106 lab=vss}
T {36 fins: hold gain wins while the clock steers partly (ss)} 3000 724 0 0 0.2 0.2 {}
C {nfet.sym} 3060 850 0 0 {name=Nfs_holdn model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 3040 850 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 3080 820 0 1 {name=l108 lab=outn}
C {lab_pin.sym} 3080 880 0 1 {name=l109 lab=fs_hold}
N 3080 850 3190 850 {lab=vss}
C {lab_pin.sym} 3190 850 0 1 {name=l110 lab=vss}
T {matches the other hold device} 3000 894 0 0 0.2 0.2 {}
C {nfet.sym} 3060 1020 0 0 {name=Nfs_clktrack model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3040 1020 0 0 {name=l111 lab=clk}
C {lab_pin.sym} 3080 990 0 1 {name=l112 lab=fs_track}
C {lab_pin.sym} 3080 1050 0 1 {name=l113 lab=fs_tail}
N 3080 1020 3190 1020 {lab=vss}
C {lab_pin.sym} 3190 1020 0 1 {name=l114 lab=vss}
T {24 fins steer the tail with the 0.3 V clock} 3000 1064 0 0 0.2 0.2 {}
C {nfet.sym} 3520 0 0 0 {name=Nfs_clkhold model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3500 0 0 0 {name=l115 lab=clkb}
C {lab_pin.sym} 3540 -30 0 1 {name=l116 lab=fs_hold}
C {lab_pin.sym} 3540 30 0 1 {name=l117 lab=fs_tail}
N 3540 0 3650 0 {lab=vss}
C {lab_pin.sym} 3650 0 0 1 {name=l118 lab=vss}
T {matches the track clock device} 3460 44 0 0 0.2 0.2 {}
C {nfet.sym} 3520 170 0 0 {name=Nfs_tail model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 3500 170 0 0 {name=l119 lab=tailbias}
C {lab_pin.sym} 3540 140 0 1 {name=l120 lab=fs_tail}
C {lab_pin.sym} 3540 200 0 1 {name=l121 lab=vss}
N 3540 170 3650 170 {lab=vss}
C {lab_pin.sym} 3650 170 0 1 {name=l122 lab=vss}
T {12 fins at 40 nm mirror 150 uA from ncml} 3460 214 0 0 0.2 0.2 {}
T {X master (fb and swallow)} 3920 -90 0 0 0.3 0.3 {}
L 4 3920 -66 4220 -66 {}
C {resistor.sym} 3980 0 0 0 {name=Rxmp value="\{2k*rfactor\}"}
C {lab_pin.sym} 3980 -30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3980 30 0 1 {name=l124 lab=xmaster}
T {2k at 150 uA sets a 0.3 V swing} 3994 14 0 0 0.2 0.2 {}
C {resistor.sym} 3980 170 0 0 {name=Rxmn value="\{2k*rfactor\}"}
C {lab_pin.sym} 3980 140 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 3980 200 0 1 {name=l126 lab=xmasterb}
T {matches the other load} 3994 184 0 0 0.2 0.2 {}
C {nfet.sym} 3980 340 0 0 {name=Nxm_fb model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3960 340 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 4000 310 0 1 {name=l128 lab=xmasterb}
C {lab_pin.sym} 4000 370 0 1 {name=l129 lab=xm_gate}
N 4000 340 4110 340 {lab=vss}
C {lab_pin.sym} 4110 340 0 1 {name=l130 lab=vss}
T {24 fins, the f-low side} 3920 384 0 0 0.2 0.2 {}
C {nfet.sym} 3980 510 0 0 {name=Nxm_swallow model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3960 510 0 0 {name=l131 lab=swallow}
C {lab_pin.sym} 4000 480 0 1 {name=l132 lab=xm_gate}
C {lab_pin.sym} 4000 540 0 1 {name=l133 lab=xm_track}
N 4000 510 4110 510 {lab=vss}
C {lab_pin.sym} 4110 510 0 1 {name=l134 lab=vss}
T {24 fins leave under 30 mV across the switch} 3920 554 0 0 0.2 0.2 {}
C {nfet.sym} 3980 680 0 0 {name=Nxm_f model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3960 680 0 0 {name=l135 lab=outp}
C {lab_pin.sym} 4000 650 0 1 {name=l136 lab=xmaster}
C {lab_pin.sym} 4000 710 0 1 {name=l137 lab=xm_track}
N 4000 680 4110 680 {lab=vss}
C {lab_pin.sym} 4110 680 0 1 {name=l138 lab=vss}
T {matches the f-low side} 3920 724 0 0 0.2 0.2 {}
C {nfet.sym} 3980 850 0 0 {name=Nxm_off model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3960 850 0 0 {name=l139 lab=swallowb}
C {lab_pin.sym} 4000 820 0 1 {name=l140 lab=xmaster}
C {lab_pin.sym} 4000 880 0 1 {name=l141 lab=xm_track}
N 4000 850 4110 850 {lab=vss}
C {lab_pin.sym} 4110 850 0 1 {name=l142 lab=vss}
T {takes the whole tail while swallow is low} 3920 894 0 0 0.2 0.2 {}
C {nfet.sym} 3980 1020 0 0 {name=Nxm_holdp model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 3960 1020 0 0 {name=l143 lab=xmasterb}
C {lab_pin.sym} 4000 990 0 1 {name=l144 lab=xmaster}
C {lab_pin.sym} 4000 1050 0 1 {name=l145 lab=xm_hold}
N 4000 1020 4110 1020 {lab=vss}
C {lab_pin.sym} 4110 1020 0 1 {name=l146 lab=vss}
T {36 fins: hold gain wins while the clock steers partly (ss)} 3920 1064 0 0 0.2 0.2 {}
C {nfet.sym} 4440 0 0 0 {name=Nxm_holdn model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 4420 0 0 0 {name=l147 lab=xmaster}
C {lab_pin.sym} 4460 -30 0 1 {name=l148 lab=xmasterb}
C {lab_pin.sym} 4460 30 0 1 {name=l149 lab=xm_hold}
N 4460 0 4570 0 {lab=vss}
C {lab_pin.sym} 4570 0 0 1 {name=l150 lab=vss}
T {matches the other hold device} 4380 44 0 0 0.2 0.2 {}
C {nfet.sym} 4440 170 0 0 {name=Nxm_clktrack model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 4420 170 0 0 {name=l151 lab=clkb}
C {lab_pin.sym} 4460 140 0 1 {name=l152 lab=xm_track}
C {lab_pin.sym} 4460 200 0 1 {name=l153 lab=xm_tail}
N 4460 170 4570 170 {lab=vss}
C {lab_pin.sym} 4570 170 0 1 {name=l154 lab=vss}
T {24 fins steer the tail with the 0.3 V clock} 4380 214 0 0 0.2 0.2 {}
C {nfet.sym} 4440 340 0 0 {name=Nxm_clkhold model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 4420 340 0 0 {name=l155 lab=clk}
C {lab_pin.sym} 4460 310 0 1 {name=l156 lab=xm_hold}
C {lab_pin.sym} 4460 370 0 1 {name=l157 lab=xm_tail}
N 4460 340 4570 340 {lab=vss}
C {lab_pin.sym} 4570 340 0 1 {name=l158 lab=vss}
T {matches the track clock device} 4380 384 0 0 0.2 0.2 {}
C {nfet.sym} 4440 510 0 0 {name=Nxm_tail model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 4420 510 0 0 {name=l159 lab=tailbias}
C {lab_pin.sym} 4460 480 0 1 {name=l160 lab=xm_tail}
C {lab_pin.sym} 4460 540 0 1 {name=l161 lab=vss}
N 4460 510 4570 510 {lab=vss}
C {lab_pin.sym} 4570 510 0 1 {name=l162 lab=vss}
T {12 fins at 40 nm mirror 150 uA from ncml} 4380 554 0 0 0.2 0.2 {}
T {X slave} 4840 -90 0 0 0.3 0.3 {}
L 4 4840 -66 5140 -66 {}
C {resistor.sym} 4900 0 0 0 {name=Rxsp value="\{2k*rfactor\}"}
C {lab_pin.sym} 4900 -30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 4900 30 0 1 {name=l164 lab=x}
T {2k at 150 uA sets a 0.3 V swing} 4914 14 0 0 0.2 0.2 {}
C {resistor.sym} 4900 170 0 0 {name=Rxsn value="\{2k*rfactor\}"}
C {lab_pin.sym} 4900 140 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 4900 200 0 1 {name=l166 lab=xb}
T {matches the other load} 4914 184 0 0 0.2 0.2 {}
C {nfet.sym} 4900 340 0 0 {name=Nxs_p model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 4880 340 0 0 {name=l167 lab=xmaster}
C {lab_pin.sym} 4920 310 0 1 {name=l168 lab=xb}
C {lab_pin.sym} 4920 370 0 1 {name=l169 lab=xs_track}
N 4920 340 5030 340 {lab=vss}
C {lab_pin.sym} 5030 340 0 1 {name=l170 lab=vss}
T {24 fins steer on the full master swing} 4840 384 0 0 0.2 0.2 {}
C {nfet.sym} 4900 510 0 0 {name=Nxs_n model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 4880 510 0 0 {name=l171 lab=xmasterb}
C {lab_pin.sym} 4920 480 0 1 {name=l172 lab=x}
C {lab_pin.sym} 4920 540 0 1 {name=l173 lab=xs_track}
N 4920 510 5030 510 {lab=vss}
C {lab_pin.sym} 5030 510 0 1 {name=l174 lab=vss}
T {matches the other track device} 4840 554 0 0 0.2 0.2 {}
C {nfet.sym} 4900 680 0 0 {name=Nxs_holdp model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 4880 680 0 0 {name=l175 lab=xb}
C {lab_pin.sym} 4920 650 0 1 {name=l176 lab=x}
C {lab_pin.sym} 4920 710 0 1 {name=l177 lab=xs_hold}
N 4920 680 5030 680 {lab=vss}
C {lab_pin.sym} 5030 680 0 1 {name=l178 lab=vss}
T {36 fins: hold gain wins while the clock steers partly (ss)} 4840 724 0 0 0.2 0.2 {}
C {nfet.sym} 4900 850 0 0 {name=Nxs_holdn model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 4880 850 0 0 {name=l179 lab=x}
C {lab_pin.sym} 4920 820 0 1 {name=l180 lab=xb}
C {lab_pin.sym} 4920 880 0 1 {name=l181 lab=xs_hold}
N 4920 850 5030 850 {lab=vss}
C {lab_pin.sym} 5030 850 0 1 {name=l182 lab=vss}
T {matches the other hold device} 4840 894 0 0 0.2 0.2 {}
C {nfet.sym} 4900 1020 0 0 {name=Nxs_clktrack model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 4880 1020 0 0 {name=l183 lab=clk}
C {lab_pin.sym} 4920 990 0 1 {name=l184 lab=xs_track}
C {lab_pin.sym} 4920 1050 0 1 {name=l185 lab=xs_tail}
N 4920 1020 5030 1020 {lab=vss}
C {lab_pin.sym} 5030 1020 0 1 {name=l186 lab=vss}
T {24 fins steer the tail with the 0.3 V clock} 4840 1064 0 0 0.2 0.2 {}
C {nfet.sym} 5360 0 0 0 {name=Nxs_clkhold model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 5340 0 0 0 {name=l187 lab=clkb}
C {lab_pin.sym} 5380 -30 0 1 {name=l188 lab=xs_hold}
C {lab_pin.sym} 5380 30 0 1 {name=l189 lab=xs_tail}
N 5380 0 5490 0 {lab=vss}
C {lab_pin.sym} 5490 0 0 1 {name=l190 lab=vss}
T {matches the track clock device} 5300 44 0 0 0.2 0.2 {}
C {nfet.sym} 5360 170 0 0 {name=Nxs_tail model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 5340 170 0 0 {name=l191 lab=tailbias}
C {lab_pin.sym} 5380 140 0 1 {name=l192 lab=xs_tail}
C {lab_pin.sym} 5380 200 0 1 {name=l193 lab=vss}
N 5380 170 5490 170 {lab=vss}
C {lab_pin.sym} 5490 170 0 1 {name=l194 lab=vss}
T {12 fins at 40 nm mirror 150 uA from ncml} 5300 214 0 0 0.2 0.2 {}
T {Only the in side of the input pair goes on. Its vmid side starves while in is low,
so a second pair compares inb with vref to make a full differential clock.
The F master forms fb or x single-ended against vref, which sits half a swing below vdd.
rst forces both masters, f high and x to swallow, which the control gate sets to p0 while held.
f is forced through the track pair, because a pull-down to vss starves the hold pair and compresses the master.} 600 -330 0 0 0.2 0.2 {}
T {reset} 5760 -90 0 0 0.3 0.3 {}
L 4 5760 -66 6060 -66 {}
C {nfet.sym} 5820 0 0 0 {name=Nfm_rst model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 5800 0 0 0 {name=lr1 lab=rst}
C {lab_pin.sym} 5840 -30 0 1 {name=lr2 lab=fmasterb}
C {lab_pin.sym} 5840 30 0 1 {name=lr3 lab=fm_track}
N 5840 0 5950 0 {lab=vss}
C {lab_pin.sym} 5950 0 0 1 {name=lr4 lab=vss}
T {a third OR input, 24 fins like x: f high at full swing} 5760 44 0 0 0.2 0.2 {}
C {nfet.sym} 5820 170 0 0 {name=Nxm_rst model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5800 170 0 0 {name=lr5 lab=rst}
C {lab_pin.sym} 5840 140 0 1 {name=lr6 lab=xmasterb}
C {lab_pin.sym} 5840 200 0 1 {name=lr7 lab=xm_rst}
N 5840 170 5950 170 {lab=vss}
C {lab_pin.sym} 5950 170 0 1 {name=lr8 lab=vss}
T {x takes swallow, which is p0 while held} 5760 214 0 0 0.2 0.2 {}
C {nfet.sym} 5820 340 0 0 {name=Nxm_rstsw model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5800 340 0 0 {name=lr9 lab=swallow}
C {lab_pin.sym} 5840 310 0 1 {name=lr10 lab=xm_rst}
C {lab_pin.sym} 5840 370 0 1 {name=lr11 lab=vss}
N 5840 340 5950 340 {lab=vss}
C {lab_pin.sym} 5950 340 0 1 {name=lr12 lab=vss}
T {same size as the rst device above} 5760 384 0 0 0.2 0.2 {}
T {wire loads} 240 1410 0 0 0.3 0.3 {}
L 4 240 1434 540 1434 {}
T {one cwire per local net stands in for the wiring} 560 1416 0 0 0.2 0.2 {}
C {capacitor.sym} 300 1500 0 0 {name=Cw_tailbias value=\{cwire\}}
C {lab_pin.sym} 300 1470 0 1 {name=l195 lab=tailbias}
C {lab_pin.sym} 300 1530 0 1 {name=l196 lab=vss}
C {capacitor.sym} 460 1500 0 0 {name=Cw_vmid value=\{cwire\}}
C {lab_pin.sym} 460 1470 0 1 {name=l197 lab=vmid}
C {lab_pin.sym} 460 1530 0 1 {name=l198 lab=vss}
C {capacitor.sym} 620 1500 0 0 {name=Cw_vref value=\{cwire\}}
C {lab_pin.sym} 620 1470 0 1 {name=l199 lab=vref}
C {lab_pin.sym} 620 1530 0 1 {name=l200 lab=vss}
C {capacitor.sym} 780 1500 0 0 {name=Cw_inb value=\{cwire\}}
C {lab_pin.sym} 780 1470 0 1 {name=l201 lab=inb}
C {lab_pin.sym} 780 1530 0 1 {name=l202 lab=vss}
C {capacitor.sym} 940 1500 0 0 {name=Cw_middrain value=\{cwire\}}
C {lab_pin.sym} 940 1470 0 1 {name=l203 lab=middrain}
C {lab_pin.sym} 940 1530 0 1 {name=l204 lab=vss}
C {capacitor.sym} 1100 1500 0 0 {name=Cw_intail value=\{cwire\}}
C {lab_pin.sym} 1100 1470 0 1 {name=l205 lab=intail}
C {lab_pin.sym} 1100 1530 0 1 {name=l206 lab=vss}
C {capacitor.sym} 1260 1500 0 0 {name=Cw_clk value=\{cwire\}}
C {lab_pin.sym} 1260 1470 0 1 {name=l207 lab=clk}
C {lab_pin.sym} 1260 1530 0 1 {name=l208 lab=vss}
C {capacitor.sym} 1420 1500 0 0 {name=Cw_clkb value=\{cwire\}}
C {lab_pin.sym} 1420 1470 0 1 {name=l209 lab=clkb}
C {lab_pin.sym} 1420 1530 0 1 {name=l210 lab=vss}
C {capacitor.sym} 1580 1500 0 0 {name=Cw_clktail value=\{cwire\}}
C {lab_pin.sym} 1580 1470 0 1 {name=l211 lab=clktail}
C {lab_pin.sym} 1580 1530 0 1 {name=l212 lab=vss}
C {capacitor.sym} 1740 1500 0 0 {name=Cw_fmaster value=\{cwire\}}
C {lab_pin.sym} 1740 1470 0 1 {name=l213 lab=fmaster}
C {lab_pin.sym} 1740 1530 0 1 {name=l214 lab=vss}
C {capacitor.sym} 300 1630 0 0 {name=Cw_fmasterb value=\{cwire\}}
C {lab_pin.sym} 300 1600 0 1 {name=l215 lab=fmasterb}
C {lab_pin.sym} 300 1660 0 1 {name=l216 lab=vss}
C {capacitor.sym} 460 1630 0 0 {name=Cw_fm_track value=\{cwire\}}
C {lab_pin.sym} 460 1600 0 1 {name=l217 lab=fm_track}
C {lab_pin.sym} 460 1660 0 1 {name=l218 lab=vss}
C {capacitor.sym} 620 1630 0 0 {name=Cw_fm_hold value=\{cwire\}}
C {lab_pin.sym} 620 1600 0 1 {name=l219 lab=fm_hold}
C {lab_pin.sym} 620 1660 0 1 {name=l220 lab=vss}
C {capacitor.sym} 780 1630 0 0 {name=Cw_fm_tail value=\{cwire\}}
C {lab_pin.sym} 780 1600 0 1 {name=l221 lab=fm_tail}
C {lab_pin.sym} 780 1660 0 1 {name=l222 lab=vss}
C {capacitor.sym} 940 1630 0 0 {name=Cw_outp value=\{cwire\}}
C {lab_pin.sym} 940 1600 0 1 {name=l223 lab=outp}
C {lab_pin.sym} 940 1660 0 1 {name=l224 lab=vss}
C {capacitor.sym} 1100 1630 0 0 {name=Cw_outn value=\{cwire\}}
C {lab_pin.sym} 1100 1600 0 1 {name=l225 lab=outn}
C {lab_pin.sym} 1100 1660 0 1 {name=l226 lab=vss}
C {capacitor.sym} 1260 1630 0 0 {name=Cw_fs_track value=\{cwire\}}
C {lab_pin.sym} 1260 1600 0 1 {name=l227 lab=fs_track}
C {lab_pin.sym} 1260 1660 0 1 {name=l228 lab=vss}
C {capacitor.sym} 1420 1630 0 0 {name=Cw_fs_hold value=\{cwire\}}
C {lab_pin.sym} 1420 1600 0 1 {name=l229 lab=fs_hold}
C {lab_pin.sym} 1420 1660 0 1 {name=l230 lab=vss}
C {capacitor.sym} 1580 1630 0 0 {name=Cw_fs_tail value=\{cwire\}}
C {lab_pin.sym} 1580 1600 0 1 {name=l231 lab=fs_tail}
C {lab_pin.sym} 1580 1660 0 1 {name=l232 lab=vss}
C {capacitor.sym} 1740 1630 0 0 {name=Cw_xmaster value=\{cwire\}}
C {lab_pin.sym} 1740 1600 0 1 {name=l233 lab=xmaster}
C {lab_pin.sym} 1740 1660 0 1 {name=l234 lab=vss}
C {capacitor.sym} 300 1760 0 0 {name=Cw_xmasterb value=\{cwire\}}
C {lab_pin.sym} 300 1730 0 1 {name=l235 lab=xmasterb}
C {lab_pin.sym} 300 1790 0 1 {name=l236 lab=vss}
C {capacitor.sym} 460 1760 0 0 {name=Cw_xm_gate value=\{cwire\}}
C {lab_pin.sym} 460 1730 0 1 {name=l237 lab=xm_gate}
C {lab_pin.sym} 460 1790 0 1 {name=l238 lab=vss}
C {capacitor.sym} 620 1760 0 0 {name=Cw_xm_track value=\{cwire\}}
C {lab_pin.sym} 620 1730 0 1 {name=l239 lab=xm_track}
C {lab_pin.sym} 620 1790 0 1 {name=l240 lab=vss}
C {capacitor.sym} 780 1760 0 0 {name=Cw_xm_hold value=\{cwire\}}
C {lab_pin.sym} 780 1730 0 1 {name=l241 lab=xm_hold}
C {lab_pin.sym} 780 1790 0 1 {name=l242 lab=vss}
C {capacitor.sym} 940 1760 0 0 {name=Cw_xm_tail value=\{cwire\}}
C {lab_pin.sym} 940 1730 0 1 {name=l243 lab=xm_tail}
C {lab_pin.sym} 940 1790 0 1 {name=l244 lab=vss}
C {capacitor.sym} 1100 1760 0 0 {name=Cw_x value=\{cwire\}}
C {lab_pin.sym} 1100 1730 0 1 {name=l245 lab=x}
C {lab_pin.sym} 1100 1790 0 1 {name=l246 lab=vss}
C {capacitor.sym} 1260 1760 0 0 {name=Cw_xb value=\{cwire\}}
C {lab_pin.sym} 1260 1730 0 1 {name=l247 lab=xb}
C {lab_pin.sym} 1260 1790 0 1 {name=l248 lab=vss}
C {capacitor.sym} 1420 1760 0 0 {name=Cw_xs_track value=\{cwire\}}
C {lab_pin.sym} 1420 1730 0 1 {name=l249 lab=xs_track}
C {lab_pin.sym} 1420 1790 0 1 {name=l250 lab=vss}
C {capacitor.sym} 1580 1760 0 0 {name=Cw_xs_hold value=\{cwire\}}
C {lab_pin.sym} 1580 1730 0 1 {name=l251 lab=xs_hold}
C {lab_pin.sym} 1580 1790 0 1 {name=l252 lab=vss}
C {capacitor.sym} 1740 1760 0 0 {name=Cw_xs_tail value=\{cwire\}}
C {lab_pin.sym} 1740 1730 0 1 {name=l253 lab=xs_tail}
C {lab_pin.sym} 1740 1790 0 1 {name=l254 lab=vss}
C {capacitor.sym} 300 1890 0 0 {name=Cw_xm_rst value=\{cwire\}}
C {lab_pin.sym} 300 1860 0 1 {name=lr13 lab=xm_rst}
C {lab_pin.sym} 300 1920 0 1 {name=lr14 lab=vss}
