v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch                  beta-multiplier bias, pump reference and vset
============================================================} -700 -560 0 0 0.4 0.4 {}
T {Ports} -700 -420 0 0 0.35 0.35 {}
L 4 -700 -380 -400 -380 {}
C {ipin.sym} -560 -340 0 0 {name=p1 lab=en}
C {ipin.sym} -560 -300 0 0 {name=p2 lab=tap3}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=tap2}
C {ipin.sym} -560 -220 0 0 {name=p4 lab=tap1}
C {ipin.sym} -560 -180 0 0 {name=p5 lab=tap0}
C {opin.sym} -560 -140 0 0 {name=p6 lab=icp_ref}
C {opin.sym} -560 -100 0 0 {name=p7 lab=ncml}
C {opin.sym} -560 -60 0 0 {name=p8 lab=vset}
C {iopin.sym} -560 -20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -560 20 0 0 {name=p10 lab=vss}
T {Enable} -700 140 0 0 0.35 0.35 {}
L 4 -700 180 1340 180 {}
C {pfet.sym} -560 290 0 0 {name=Nenb_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -540 260 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -580 290 0 0 {name=l2 lab=en}
C {lab_pin.sym} -540 320 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -540 290 0 1 {name=l4 lab=vdd}
T {minimum, drives gates only} -620 335 0 0 0.2 0.2 {}
C {nfet.sym} -220 290 0 0 {name=Nenb_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -200 260 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -240 290 0 0 {name=l6 lab=en}
C {lab_pin.sym} -200 320 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -200 290 0 1 {name=l8 lab=vss}
T {minimum, drives gates only} -280 335 0 0 0.2 0.2 {}
T {Beta-multiplier core} -700 560 0 0 0.35 0.35 {}
L 4 -700 600 1340 600 {}
C {nfet.sym} -560 710 0 0 {name=Nmn1 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} -540 680 0 1 {name=l9 lab=vn}
C {lab_pin.sym} -580 710 0 0 {name=l10 lab=vn}
C {lab_pin.sym} -540 740 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -540 710 0 1 {name=l12 lab=vss}
T {unit device, 2.6 uA per fin} -620 755 0 0 0.2 0.2 {}
C {nfet.sym} -220 710 0 0 {name=Nmn2 model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} -200 680 0 1 {name=l13 lab=vp}
C {lab_pin.sym} -240 710 0 0 {name=l14 lab=vn}
C {lab_pin.sym} -200 740 0 1 {name=l15 lab=vbeta}
C {lab_pin.sym} -200 710 0 1 {name=l16 lab=vss}
T {eight units set the delta Vgs} -280 755 0 0 0.2 0.2 {}
C {pfet.sym} 120 710 0 0 {name=Nmp1 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 140 680 0 1 {name=l17 lab=vn}
C {lab_pin.sym} 100 710 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 140 740 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 140 710 0 1 {name=l20 lab=vdd}
T {1:1 mirror, 1.3 uA per fin} 60 755 0 0 0.2 0.2 {}
C {pfet.sym} 460 710 0 0 {name=Nmp2 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 480 680 0 1 {name=l21 lab=vp}
C {lab_pin.sym} 440 710 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 480 740 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 480 710 0 1 {name=l24 lab=vdd}
T {1:1 mirror, 1.3 uA per fin} 400 755 0 0 0.2 0.2 {}
C {resistor.sym} 800 710 0 0 {name=Rbeta value="\{18.1k*rfactor\}"}
C {lab_pin.sym} 800 680 0 0 {name=l25 lab=vbeta}
C {lab_pin.sym} 800 740 0 0 {name=l26 lab=vss}
T {5.2 uA per branch, 25 uA in ncml} 740 755 0 0 0.2 0.2 {}
T {Start-up and power-down} -700 980 0 0 0.35 0.35 {}
L 4 -700 1020 1340 1020 {}
C {pfet.sym} -560 1130 0 0 {name=Nstart_load model=pmos_lvt l=1u nfin=1}
C {lab_pin.sym} -540 1100 0 1 {name=l27 lab=kick}
C {lab_pin.sym} -580 1130 0 0 {name=l28 lab=enb}
C {lab_pin.sym} -540 1160 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -540 1130 0 1 {name=l30 lab=vdd}
T {1 um gate limits it to 1.5 uA} -620 1175 0 0 0.2 0.2 {}
C {nfet.sym} -220 1130 0 0 {name=Nstart_sense model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 1100 0 1 {name=l31 lab=kick}
C {lab_pin.sym} -240 1130 0 0 {name=l32 lab=vn}
C {lab_pin.sym} -200 1160 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -200 1130 0 1 {name=l34 lab=vss}
T {outruns the pull-up once vn nears 0.2 V} -280 1175 0 0 0.2 0.2 {}
C {nfet.sym} 120 1130 0 0 {name=Nstart_kick model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 1100 0 1 {name=l35 lab=vp}
C {lab_pin.sym} 100 1130 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 140 1160 0 1 {name=l37 lab=vn}
C {lab_pin.sym} 140 1130 0 1 {name=l38 lab=vss}
T {pulls vp down and vn up} 60 1175 0 0 0.2 0.2 {}
C {nfet.sym} 460 1130 0 0 {name=Nstart_clear model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 1100 0 1 {name=l39 lab=kick}
C {lab_pin.sym} 440 1130 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 480 1160 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 480 1130 0 1 {name=l42 lab=vss}
T {minimum, holds kick low when off} 400 1175 0 0 0.2 0.2 {}
C {pfet.sym} 800 1130 0 0 {name=Noff_vp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1100 0 1 {name=l43 lab=vp}
C {lab_pin.sym} 780 1130 0 0 {name=l44 lab=en}
C {lab_pin.sym} 820 1160 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 1130 0 1 {name=l46 lab=vdd}
T {two fins park vp at vdd} 740 1175 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1130 0 0 {name=Noff_vn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1160 1100 0 1 {name=l47 lab=vn}
C {lab_pin.sym} 1120 1130 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1160 1160 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1160 1130 0 1 {name=l50 lab=vss}
T {two fins park vn at vss} 1080 1175 0 0 0.2 0.2 {}
T {CML tail reference} -700 1400 0 0 0.35 0.35 {}
L 4 -700 1440 1340 1440 {}
C {pfet.sym} -560 1550 0 0 {name=Ncml_src model=pmos_lvt l=60n nfin=20}
C {lab_pin.sym} -540 1520 0 1 {name=l51 lab=ncml}
C {lab_pin.sym} -580 1550 0 0 {name=l52 lab=vp}
C {lab_pin.sym} -540 1580 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -540 1550 0 1 {name=l54 lab=vdd}
T {five core units give 25 uA} -620 1595 0 0 0.2 0.2 {}
C {nfet.sym} -220 1550 0 0 {name=Ncml model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} -200 1520 0 1 {name=l55 lab=ncml}
C {lab_pin.sym} -240 1550 0 0 {name=l56 lab=ncml}
C {lab_pin.sym} -200 1580 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -200 1550 0 1 {name=l58 lab=vss}
T {2 fins at 40 nm, as the divider tail} -280 1595 0 0 0.2 0.2 {}
T {Pump reference (V-to-I)} -700 1820 0 0 0.35 0.35 {}
L 4 -700 1860 1340 1860 {}
C {nfet.sym} -560 1970 0 0 {name=Nref_tail model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} -540 1940 0 1 {name=l59 lab=ref_tail}
C {lab_pin.sym} -580 1970 0 0 {name=l60 lab=vn}
C {lab_pin.sym} -540 2000 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -540 1970 0 1 {name=l62 lab=vss}
T {half a core unit, about 2.2 uA} -620 2015 0 0 0.2 0.2 {}
C {nfet.sym} -220 1970 0 0 {name=Nref_fb model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} -200 1940 0 1 {name=l63 lab=ref_mirror}
C {lab_pin.sym} -240 1970 0 0 {name=l64 lab=vsense}
C {lab_pin.sym} -200 2000 0 1 {name=l65 lab=ref_tail}
C {lab_pin.sym} -200 1970 0 1 {name=l66 lab=vss}
T {input pair in weak inversion} -280 2015 0 0 0.2 0.2 {}
C {nfet.sym} 120 1970 0 0 {name=Nref_in model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 140 1940 0 1 {name=l67 lab=ref_gate}
C {lab_pin.sym} 100 1970 0 0 {name=l68 lab=ladder4}
C {lab_pin.sym} 140 2000 0 1 {name=l69 lab=ref_tail}
C {lab_pin.sym} 140 1970 0 1 {name=l70 lab=vss}
T {input pair in weak inversion} 60 2015 0 0 0.2 0.2 {}
C {pfet.sym} 460 1970 0 0 {name=Nref_diode model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 480 1940 0 1 {name=l71 lab=ref_mirror}
C {lab_pin.sym} 440 1970 0 0 {name=l72 lab=ref_mirror}
C {lab_pin.sym} 480 2000 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 480 1970 0 1 {name=l74 lab=vdd}
T {mirror load near the density of Nsense_src} 400 2015 0 0 0.2 0.2 {}
C {pfet.sym} 800 1970 0 0 {name=Nref_load model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 820 1940 0 1 {name=l75 lab=ref_gate}
C {lab_pin.sym} 780 1970 0 0 {name=l76 lab=ref_mirror}
C {lab_pin.sym} 820 2000 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 820 1970 0 1 {name=l78 lab=vdd}
T {mirror load near the density of Nsense_src} 740 2015 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1970 0 0 {name=Nref_off model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1160 1940 0 1 {name=l79 lab=ref_gate}
C {lab_pin.sym} 1120 1970 0 0 {name=l80 lab=en}
C {lab_pin.sym} 1160 2000 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1160 1970 0 1 {name=l82 lab=vdd}
T {minimum, turns both sources off} 1080 2015 0 0 0.2 0.2 {}
C {pfet.sym} -560 2200 0 0 {name=Nsense_src model=pmos_lvt l=100n nfin=36}
C {lab_pin.sym} -540 2170 0 1 {name=l83 lab=vsense}
C {lab_pin.sym} -580 2200 0 0 {name=l84 lab=ref_gate}
C {lab_pin.sym} -540 2230 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -540 2200 0 1 {name=l86 lab=vdd}
T {36 fins at 100 nm carry 15 uA} -620 2245 0 0 0.2 0.2 {}
C {pfet.sym} -220 2200 0 0 {name=Nicp_src model=pmos_lvt l=100n nfin=36}
C {lab_pin.sym} -200 2170 0 1 {name=l87 lab=icp_ref}
C {lab_pin.sym} -240 2200 0 0 {name=l88 lab=ref_gate}
C {lab_pin.sym} -200 2230 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -200 2200 0 1 {name=l90 lab=vdd}
T {matches Nsense_src} -280 2245 0 0 0.2 0.2 {}
C {resistor.sym} 120 2200 0 0 {name=Rsense value="\{23.7k*rfactor\}"}
C {lab_pin.sym} 120 2170 0 0 {name=l91 lab=vsense}
C {lab_pin.sym} 120 2230 0 0 {name=l92 lab=vss}
T {15 uA at VDD/2, the loop model's centred pump} 60 2245 0 0 0.2 0.2 {}
T {Tap ladder} -700 2470 0 0 0.35 0.35 {}
L 4 -700 2510 1340 2510 {}
C {pfet.sym} -560 2620 0 0 {name=Nladder_head model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} -540 2590 0 1 {name=l93 lab=ladder_top}
C {lab_pin.sym} -580 2620 0 0 {name=l94 lab=enb}
C {lab_pin.sym} -540 2650 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -540 2620 0 1 {name=l96 lab=vdd}
T {48 fins drop under 0.1% of VDD} -620 2665 0 0 0.2 0.2 {}
C {resistor.sym} -220 2620 0 0 {name=Rladder_top value="\{50.4k*rfactor\}"}
C {lab_pin.sym} -220 2590 0 0 {name=l97 lab=ladder_top}
C {lab_pin.sym} -220 2650 0 0 {name=l98 lab=ladder8}
T {0.36 of the 140k ladder} -280 2665 0 0 0.2 0.2 {}
C {resistor.sym} 120 2620 0 0 {name=Rladder8 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} 120 2590 0 0 {name=l99 lab=ladder8}
C {lab_pin.sym} 120 2650 0 0 {name=l100 lab=ladder7}
T {0.035 of the ladder per tap} 60 2665 0 0 0.2 0.2 {}
C {resistor.sym} 460 2620 0 0 {name=Rladder7 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} 460 2590 0 0 {name=l101 lab=ladder7}
C {lab_pin.sym} 460 2650 0 0 {name=l102 lab=ladder6}
T {0.035 of the ladder per tap} 400 2665 0 0 0.2 0.2 {}
C {resistor.sym} 800 2620 0 0 {name=Rladder6 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} 800 2590 0 0 {name=l103 lab=ladder6}
C {lab_pin.sym} 800 2650 0 0 {name=l104 lab=ladder5}
T {0.035 of the ladder per tap} 740 2665 0 0 0.2 0.2 {}
C {resistor.sym} 1140 2620 0 0 {name=Rladder5 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} 1140 2590 0 0 {name=l105 lab=ladder5}
C {lab_pin.sym} 1140 2650 0 0 {name=l106 lab=ladder4}
T {0.035 of the ladder per tap} 1080 2665 0 0 0.2 0.2 {}
C {resistor.sym} -560 2850 0 0 {name=Rladder4 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} -560 2820 0 0 {name=l107 lab=ladder4}
C {lab_pin.sym} -560 2880 0 0 {name=l108 lab=ladder3}
T {0.035 of the ladder per tap} -620 2895 0 0 0.2 0.2 {}
C {resistor.sym} -220 2850 0 0 {name=Rladder3 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} -220 2820 0 0 {name=l109 lab=ladder3}
C {lab_pin.sym} -220 2880 0 0 {name=l110 lab=ladder2}
T {0.035 of the ladder per tap} -280 2895 0 0 0.2 0.2 {}
C {resistor.sym} 120 2850 0 0 {name=Rladder2 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} 120 2820 0 0 {name=l111 lab=ladder2}
C {lab_pin.sym} 120 2880 0 0 {name=l112 lab=ladder1}
T {0.035 of the ladder per tap} 60 2895 0 0 0.2 0.2 {}
C {resistor.sym} 460 2850 0 0 {name=Rladder1 value="\{4.9k*rfactor\}"}
C {lab_pin.sym} 460 2820 0 0 {name=l113 lab=ladder1}
C {lab_pin.sym} 460 2880 0 0 {name=l114 lab=ladder0}
T {0.035 of the ladder per tap} 400 2895 0 0 0.2 0.2 {}
C {resistor.sym} 800 2850 0 0 {name=Rladder_bottom value="\{50.4k*rfactor\}"}
C {lab_pin.sym} 800 2820 0 0 {name=l115 lab=ladder0}
C {lab_pin.sym} 800 2880 0 0 {name=l116 lab=vss}
T {0.36 of the 140k ladder} 740 2895 0 0 0.2 0.2 {}
T {Tap selection} -700 3120 0 0 0.35 0.35 {}
L 4 -700 3160 1340 3160 {}
C {pfet.sym} -560 3270 0 0 {name=Ntap0_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -540 3240 0 1 {name=l117 lab=tapb0}
C {lab_pin.sym} -580 3270 0 0 {name=l118 lab=tap0}
C {lab_pin.sym} -540 3300 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -540 3270 0 1 {name=l120 lab=vdd}
T {minimum, drives gates only} -620 3315 0 0 0.2 0.2 {}
C {nfet.sym} -220 3270 0 0 {name=Ntap0_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -200 3240 0 1 {name=l121 lab=tapb0}
C {lab_pin.sym} -240 3270 0 0 {name=l122 lab=tap0}
C {lab_pin.sym} -200 3300 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -200 3270 0 1 {name=l124 lab=vss}
T {minimum, drives gates only} -280 3315 0 0 0.2 0.2 {}
C {pfet.sym} 120 3270 0 0 {name=Ntap1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 3240 0 1 {name=l125 lab=tapb1}
C {lab_pin.sym} 100 3270 0 0 {name=l126 lab=tap1}
C {lab_pin.sym} 140 3300 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 140 3270 0 1 {name=l128 lab=vdd}
T {minimum, drives gates only} 60 3315 0 0 0.2 0.2 {}
C {nfet.sym} 460 3270 0 0 {name=Ntap1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 3240 0 1 {name=l129 lab=tapb1}
C {lab_pin.sym} 440 3270 0 0 {name=l130 lab=tap1}
C {lab_pin.sym} 480 3300 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 480 3270 0 1 {name=l132 lab=vss}
T {minimum, drives gates only} 400 3315 0 0 0.2 0.2 {}
C {pfet.sym} 800 3270 0 0 {name=Ntap2_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 3240 0 1 {name=l133 lab=tapb2}
C {lab_pin.sym} 780 3270 0 0 {name=l134 lab=tap2}
C {lab_pin.sym} 820 3300 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 820 3270 0 1 {name=l136 lab=vdd}
T {minimum, drives gates only} 740 3315 0 0 0.2 0.2 {}
C {nfet.sym} 1140 3270 0 0 {name=Ntap2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1160 3240 0 1 {name=l137 lab=tapb2}
C {lab_pin.sym} 1120 3270 0 0 {name=l138 lab=tap2}
C {lab_pin.sym} 1160 3300 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1160 3270 0 1 {name=l140 lab=vss}
T {minimum, drives gates only} 1080 3315 0 0 0.2 0.2 {}
C {pfet.sym} -560 3500 0 0 {name=Ntap3_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -540 3470 0 1 {name=l141 lab=tapb3}
C {lab_pin.sym} -580 3500 0 0 {name=l142 lab=tap3}
C {lab_pin.sym} -540 3530 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -540 3500 0 1 {name=l144 lab=vdd}
T {minimum, drives gates only} -620 3545 0 0 0.2 0.2 {}
C {nfet.sym} -220 3500 0 0 {name=Ntap3_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -200 3470 0 1 {name=l145 lab=tapb3}
C {lab_pin.sym} -240 3500 0 0 {name=l146 lab=tap3}
C {lab_pin.sym} -200 3530 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -200 3500 0 1 {name=l148 lab=vss}
T {minimum, drives gates only} -280 3545 0 0 0.2 0.2 {}
C {nfet.sym} 120 3500 0 0 {name=Nmux1_0_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 3470 0 1 {name=l149 lab=ladder0}
C {lab_pin.sym} 100 3500 0 0 {name=l150 lab=tapb0}
C {lab_pin.sym} 140 3530 0 1 {name=l151 lab=pick1_0}
C {lab_pin.sym} 140 3500 0 1 {name=l152 lab=vss}
T {two fins, loaded by gates only} 60 3545 0 0 0.2 0.2 {}
C {pfet.sym} 460 3500 0 0 {name=Nmux1_0_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 3470 0 1 {name=l153 lab=ladder0}
C {lab_pin.sym} 440 3500 0 0 {name=l154 lab=tap0}
C {lab_pin.sym} 480 3530 0 1 {name=l155 lab=pick1_0}
C {lab_pin.sym} 480 3500 0 1 {name=l156 lab=vdd}
T {two fins, loaded by gates only} 400 3545 0 0 0.2 0.2 {}
C {nfet.sym} 800 3500 0 0 {name=Nmux1_0_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 3470 0 1 {name=l157 lab=ladder1}
C {lab_pin.sym} 780 3500 0 0 {name=l158 lab=tap0}
C {lab_pin.sym} 820 3530 0 1 {name=l159 lab=pick1_0}
C {lab_pin.sym} 820 3500 0 1 {name=l160 lab=vss}
T {two fins, loaded by gates only} 740 3545 0 0 0.2 0.2 {}
C {pfet.sym} 1140 3500 0 0 {name=Nmux1_0_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1160 3470 0 1 {name=l161 lab=ladder1}
C {lab_pin.sym} 1120 3500 0 0 {name=l162 lab=tapb0}
C {lab_pin.sym} 1160 3530 0 1 {name=l163 lab=pick1_0}
C {lab_pin.sym} 1160 3500 0 1 {name=l164 lab=vdd}
T {two fins, loaded by gates only} 1080 3545 0 0 0.2 0.2 {}
C {nfet.sym} -560 3730 0 0 {name=Nmux1_1_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 3700 0 1 {name=l165 lab=ladder2}
C {lab_pin.sym} -580 3730 0 0 {name=l166 lab=tapb0}
C {lab_pin.sym} -540 3760 0 1 {name=l167 lab=pick1_1}
C {lab_pin.sym} -540 3730 0 1 {name=l168 lab=vss}
T {two fins, loaded by gates only} -620 3775 0 0 0.2 0.2 {}
C {pfet.sym} -220 3730 0 0 {name=Nmux1_1_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 3700 0 1 {name=l169 lab=ladder2}
C {lab_pin.sym} -240 3730 0 0 {name=l170 lab=tap0}
C {lab_pin.sym} -200 3760 0 1 {name=l171 lab=pick1_1}
C {lab_pin.sym} -200 3730 0 1 {name=l172 lab=vdd}
T {two fins, loaded by gates only} -280 3775 0 0 0.2 0.2 {}
C {nfet.sym} 120 3730 0 0 {name=Nmux1_1_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 3700 0 1 {name=l173 lab=ladder3}
C {lab_pin.sym} 100 3730 0 0 {name=l174 lab=tap0}
C {lab_pin.sym} 140 3760 0 1 {name=l175 lab=pick1_1}
C {lab_pin.sym} 140 3730 0 1 {name=l176 lab=vss}
T {two fins, loaded by gates only} 60 3775 0 0 0.2 0.2 {}
C {pfet.sym} 460 3730 0 0 {name=Nmux1_1_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 3700 0 1 {name=l177 lab=ladder3}
C {lab_pin.sym} 440 3730 0 0 {name=l178 lab=tapb0}
C {lab_pin.sym} 480 3760 0 1 {name=l179 lab=pick1_1}
C {lab_pin.sym} 480 3730 0 1 {name=l180 lab=vdd}
T {two fins, loaded by gates only} 400 3775 0 0 0.2 0.2 {}
C {nfet.sym} 800 3730 0 0 {name=Nmux1_2_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 3700 0 1 {name=l181 lab=ladder4}
C {lab_pin.sym} 780 3730 0 0 {name=l182 lab=tapb0}
C {lab_pin.sym} 820 3760 0 1 {name=l183 lab=pick1_2}
C {lab_pin.sym} 820 3730 0 1 {name=l184 lab=vss}
T {two fins, loaded by gates only} 740 3775 0 0 0.2 0.2 {}
C {pfet.sym} 1140 3730 0 0 {name=Nmux1_2_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1160 3700 0 1 {name=l185 lab=ladder4}
C {lab_pin.sym} 1120 3730 0 0 {name=l186 lab=tap0}
C {lab_pin.sym} 1160 3760 0 1 {name=l187 lab=pick1_2}
C {lab_pin.sym} 1160 3730 0 1 {name=l188 lab=vdd}
T {two fins, loaded by gates only} 1080 3775 0 0 0.2 0.2 {}
C {nfet.sym} -560 3960 0 0 {name=Nmux1_2_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 3930 0 1 {name=l189 lab=ladder5}
C {lab_pin.sym} -580 3960 0 0 {name=l190 lab=tap0}
C {lab_pin.sym} -540 3990 0 1 {name=l191 lab=pick1_2}
C {lab_pin.sym} -540 3960 0 1 {name=l192 lab=vss}
T {two fins, loaded by gates only} -620 4005 0 0 0.2 0.2 {}
C {pfet.sym} -220 3960 0 0 {name=Nmux1_2_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 3930 0 1 {name=l193 lab=ladder5}
C {lab_pin.sym} -240 3960 0 0 {name=l194 lab=tapb0}
C {lab_pin.sym} -200 3990 0 1 {name=l195 lab=pick1_2}
C {lab_pin.sym} -200 3960 0 1 {name=l196 lab=vdd}
T {two fins, loaded by gates only} -280 4005 0 0 0.2 0.2 {}
C {nfet.sym} 120 3960 0 0 {name=Nmux1_3_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 3930 0 1 {name=l197 lab=ladder6}
C {lab_pin.sym} 100 3960 0 0 {name=l198 lab=tapb0}
C {lab_pin.sym} 140 3990 0 1 {name=l199 lab=pick1_3}
C {lab_pin.sym} 140 3960 0 1 {name=l200 lab=vss}
T {two fins, loaded by gates only} 60 4005 0 0 0.2 0.2 {}
C {pfet.sym} 460 3960 0 0 {name=Nmux1_3_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 3930 0 1 {name=l201 lab=ladder6}
C {lab_pin.sym} 440 3960 0 0 {name=l202 lab=tap0}
C {lab_pin.sym} 480 3990 0 1 {name=l203 lab=pick1_3}
C {lab_pin.sym} 480 3960 0 1 {name=l204 lab=vdd}
T {two fins, loaded by gates only} 400 4005 0 0 0.2 0.2 {}
C {nfet.sym} 800 3960 0 0 {name=Nmux1_3_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 3930 0 1 {name=l205 lab=ladder7}
C {lab_pin.sym} 780 3960 0 0 {name=l206 lab=tap0}
C {lab_pin.sym} 820 3990 0 1 {name=l207 lab=pick1_3}
C {lab_pin.sym} 820 3960 0 1 {name=l208 lab=vss}
T {two fins, loaded by gates only} 740 4005 0 0 0.2 0.2 {}
C {pfet.sym} 1140 3960 0 0 {name=Nmux1_3_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1160 3930 0 1 {name=l209 lab=ladder7}
C {lab_pin.sym} 1120 3960 0 0 {name=l210 lab=tapb0}
C {lab_pin.sym} 1160 3990 0 1 {name=l211 lab=pick1_3}
C {lab_pin.sym} 1160 3960 0 1 {name=l212 lab=vdd}
T {two fins, loaded by gates only} 1080 4005 0 0 0.2 0.2 {}
C {nfet.sym} -560 4190 0 0 {name=Nmux2_0_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 4160 0 1 {name=l213 lab=pick1_0}
C {lab_pin.sym} -580 4190 0 0 {name=l214 lab=tapb1}
C {lab_pin.sym} -540 4220 0 1 {name=l215 lab=pick2_0}
C {lab_pin.sym} -540 4190 0 1 {name=l216 lab=vss}
T {two fins, loaded by gates only} -620 4235 0 0 0.2 0.2 {}
C {pfet.sym} -220 4190 0 0 {name=Nmux2_0_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 4160 0 1 {name=l217 lab=pick1_0}
C {lab_pin.sym} -240 4190 0 0 {name=l218 lab=tap1}
C {lab_pin.sym} -200 4220 0 1 {name=l219 lab=pick2_0}
C {lab_pin.sym} -200 4190 0 1 {name=l220 lab=vdd}
T {two fins, loaded by gates only} -280 4235 0 0 0.2 0.2 {}
C {nfet.sym} 120 4190 0 0 {name=Nmux2_0_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 4160 0 1 {name=l221 lab=pick1_1}
C {lab_pin.sym} 100 4190 0 0 {name=l222 lab=tap1}
C {lab_pin.sym} 140 4220 0 1 {name=l223 lab=pick2_0}
C {lab_pin.sym} 140 4190 0 1 {name=l224 lab=vss}
T {two fins, loaded by gates only} 60 4235 0 0 0.2 0.2 {}
C {pfet.sym} 460 4190 0 0 {name=Nmux2_0_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 4160 0 1 {name=l225 lab=pick1_1}
C {lab_pin.sym} 440 4190 0 0 {name=l226 lab=tapb1}
C {lab_pin.sym} 480 4220 0 1 {name=l227 lab=pick2_0}
C {lab_pin.sym} 480 4190 0 1 {name=l228 lab=vdd}
T {two fins, loaded by gates only} 400 4235 0 0 0.2 0.2 {}
C {nfet.sym} 800 4190 0 0 {name=Nmux2_1_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 4160 0 1 {name=l229 lab=pick1_2}
C {lab_pin.sym} 780 4190 0 0 {name=l230 lab=tapb1}
C {lab_pin.sym} 820 4220 0 1 {name=l231 lab=pick2_1}
C {lab_pin.sym} 820 4190 0 1 {name=l232 lab=vss}
T {two fins, loaded by gates only} 740 4235 0 0 0.2 0.2 {}
C {pfet.sym} 1140 4190 0 0 {name=Nmux2_1_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1160 4160 0 1 {name=l233 lab=pick1_2}
C {lab_pin.sym} 1120 4190 0 0 {name=l234 lab=tap1}
C {lab_pin.sym} 1160 4220 0 1 {name=l235 lab=pick2_1}
C {lab_pin.sym} 1160 4190 0 1 {name=l236 lab=vdd}
T {two fins, loaded by gates only} 1080 4235 0 0 0.2 0.2 {}
C {nfet.sym} -560 4420 0 0 {name=Nmux2_1_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 4390 0 1 {name=l237 lab=pick1_3}
C {lab_pin.sym} -580 4420 0 0 {name=l238 lab=tap1}
C {lab_pin.sym} -540 4450 0 1 {name=l239 lab=pick2_1}
C {lab_pin.sym} -540 4420 0 1 {name=l240 lab=vss}
T {two fins, loaded by gates only} -620 4465 0 0 0.2 0.2 {}
C {pfet.sym} -220 4420 0 0 {name=Nmux2_1_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 4390 0 1 {name=l241 lab=pick1_3}
C {lab_pin.sym} -240 4420 0 0 {name=l242 lab=tapb1}
C {lab_pin.sym} -200 4450 0 1 {name=l243 lab=pick2_1}
C {lab_pin.sym} -200 4420 0 1 {name=l244 lab=vdd}
T {two fins, loaded by gates only} -280 4465 0 0 0.2 0.2 {}
C {nfet.sym} 120 4420 0 0 {name=Nmux3_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 4390 0 1 {name=l245 lab=pick2_0}
C {lab_pin.sym} 100 4420 0 0 {name=l246 lab=tapb2}
C {lab_pin.sym} 140 4450 0 1 {name=l247 lab=pick3}
C {lab_pin.sym} 140 4420 0 1 {name=l248 lab=vss}
T {two fins, loaded by gates only} 60 4465 0 0 0.2 0.2 {}
C {pfet.sym} 460 4420 0 0 {name=Nmux3_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 4390 0 1 {name=l249 lab=pick2_0}
C {lab_pin.sym} 440 4420 0 0 {name=l250 lab=tap2}
C {lab_pin.sym} 480 4450 0 1 {name=l251 lab=pick3}
C {lab_pin.sym} 480 4420 0 1 {name=l252 lab=vdd}
T {two fins, loaded by gates only} 400 4465 0 0 0.2 0.2 {}
C {nfet.sym} 800 4420 0 0 {name=Nmux3_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 4390 0 1 {name=l253 lab=pick2_1}
C {lab_pin.sym} 780 4420 0 0 {name=l254 lab=tap2}
C {lab_pin.sym} 820 4450 0 1 {name=l255 lab=pick3}
C {lab_pin.sym} 820 4420 0 1 {name=l256 lab=vss}
T {two fins, loaded by gates only} 740 4465 0 0 0.2 0.2 {}
C {pfet.sym} 1140 4420 0 0 {name=Nmux3_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1160 4390 0 1 {name=l257 lab=pick2_1}
C {lab_pin.sym} 1120 4420 0 0 {name=l258 lab=tapb2}
C {lab_pin.sym} 1160 4450 0 1 {name=l259 lab=pick3}
C {lab_pin.sym} 1160 4420 0 1 {name=l260 lab=vdd}
T {two fins, loaded by gates only} 1080 4465 0 0 0.2 0.2 {}
C {nfet.sym} -560 4650 0 0 {name=Nmux4_0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 4620 0 1 {name=l261 lab=pick3}
C {lab_pin.sym} -580 4650 0 0 {name=l262 lab=tapb3}
C {lab_pin.sym} -540 4680 0 1 {name=l263 lab=vtap}
C {lab_pin.sym} -540 4650 0 1 {name=l264 lab=vss}
T {two fins, loaded by gates only} -620 4695 0 0 0.2 0.2 {}
C {pfet.sym} -220 4650 0 0 {name=Nmux4_0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 4620 0 1 {name=l265 lab=pick3}
C {lab_pin.sym} -240 4650 0 0 {name=l266 lab=tap3}
C {lab_pin.sym} -200 4680 0 1 {name=l267 lab=vtap}
C {lab_pin.sym} -200 4650 0 1 {name=l268 lab=vdd}
T {two fins, loaded by gates only} -280 4695 0 0 0.2 0.2 {}
C {nfet.sym} 120 4650 0 0 {name=Nmux4_1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 4620 0 1 {name=l269 lab=ladder8}
C {lab_pin.sym} 100 4650 0 0 {name=l270 lab=tap3}
C {lab_pin.sym} 140 4680 0 1 {name=l271 lab=vtap}
C {lab_pin.sym} 140 4650 0 1 {name=l272 lab=vss}
T {two fins, loaded by gates only} 60 4695 0 0 0.2 0.2 {}
C {pfet.sym} 460 4650 0 0 {name=Nmux4_1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 4620 0 1 {name=l273 lab=ladder8}
C {lab_pin.sym} 440 4650 0 0 {name=l274 lab=tapb3}
C {lab_pin.sym} 480 4680 0 1 {name=l275 lab=vtap}
C {lab_pin.sym} 480 4650 0 1 {name=l276 lab=vdd}
T {two fins, loaded by gates only} 400 4695 0 0 0.2 0.2 {}
T {vset buffer} -700 4920 0 0 0.35 0.35 {}
L 4 -700 4960 1340 4960 {}
C {nfet.sym} -560 5070 0 0 {name=Nnpair_tail model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} -540 5040 0 1 {name=l277 lab=npair_tail}
C {lab_pin.sym} -580 5070 0 0 {name=l278 lab=vn}
C {lab_pin.sym} -540 5100 0 1 {name=l279 lab=vss}
C {lab_pin.sym} -540 5070 0 1 {name=l280 lab=vss}
T {two core units, about 10 uA} -620 5115 0 0 0.2 0.2 {}
C {nfet.sym} -220 5070 0 0 {name=Nnpair_in model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} -200 5040 0 1 {name=l281 lab=pgate}
C {lab_pin.sym} -240 5070 0 0 {name=l282 lab=vtap}
C {lab_pin.sym} -200 5100 0 1 {name=l283 lab=npair_tail}
C {lab_pin.sym} -200 5070 0 1 {name=l284 lab=vss}
T {direct pair serves the upper taps} -280 5115 0 0 0.2 0.2 {}
C {nfet.sym} 120 5070 0 0 {name=Nnpair_fb model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 140 5040 0 1 {name=l285 lab=npair_mirror}
C {lab_pin.sym} 100 5070 0 0 {name=l286 lab=vset}
C {lab_pin.sym} 140 5100 0 1 {name=l287 lab=npair_tail}
C {lab_pin.sym} 140 5070 0 1 {name=l288 lab=vss}
T {direct pair serves the upper taps} 60 5115 0 0 0.2 0.2 {}
C {nfet.sym} 460 5070 0 0 {name=Nnshift_tail model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 480 5040 0 1 {name=l289 lab=nshift_tail}
C {lab_pin.sym} 440 5070 0 0 {name=l290 lab=vn}
C {lab_pin.sym} 480 5100 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 480 5070 0 1 {name=l292 lab=vss}
T {two core units, about 10 uA} 400 5115 0 0 0.2 0.2 {}
C {nfet.sym} 800 5070 0 0 {name=Nnshift_in model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 820 5040 0 1 {name=l293 lab=pgate}
C {lab_pin.sym} 780 5070 0 0 {name=l294 lab=tap_up}
C {lab_pin.sym} 820 5100 0 1 {name=l295 lab=nshift_tail}
C {lab_pin.sym} 820 5070 0 1 {name=l296 lab=vss}
T {shifted pair serves the lower taps} 740 5115 0 0 0.2 0.2 {}
C {nfet.sym} 1140 5070 0 0 {name=Nnshift_fb model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1160 5040 0 1 {name=l297 lab=npair_mirror}
C {lab_pin.sym} 1120 5070 0 0 {name=l298 lab=vset_up}
C {lab_pin.sym} 1160 5100 0 1 {name=l299 lab=nshift_tail}
C {lab_pin.sym} 1160 5070 0 1 {name=l300 lab=vss}
T {shifted pair serves the lower taps} 1080 5115 0 0 0.2 0.2 {}
C {pfet.sym} -560 5300 0 0 {name=Nup_tap model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} -540 5270 0 1 {name=l301 lab=vss}
C {lab_pin.sym} -580 5300 0 0 {name=l302 lab=vtap}
C {lab_pin.sym} -540 5330 0 1 {name=l303 lab=tap_up}
C {lab_pin.sym} -540 5300 0 1 {name=l304 lab=vdd}
T {follower, shifts up by one Vsg} -620 5345 0 0 0.2 0.2 {}
C {pfet.sym} -220 5300 0 0 {name=Nup_set model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} -200 5270 0 1 {name=l305 lab=vss}
C {lab_pin.sym} -240 5300 0 0 {name=l306 lab=vset}
C {lab_pin.sym} -200 5330 0 1 {name=l307 lab=vset_up}
C {lab_pin.sym} -200 5300 0 1 {name=l308 lab=vdd}
T {matches Nup_tap} -280 5345 0 0 0.2 0.2 {}
C {pfet.sym} 120 5300 0 0 {name=Nup_tap_src model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 140 5270 0 1 {name=l309 lab=tap_up}
C {lab_pin.sym} 100 5300 0 0 {name=l310 lab=vp}
C {lab_pin.sym} 140 5330 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 140 5300 0 1 {name=l312 lab=vdd}
T {a quarter core unit, about 1 uA} 60 5345 0 0 0.2 0.2 {}
C {pfet.sym} 460 5300 0 0 {name=Nup_set_src model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 480 5270 0 1 {name=l313 lab=vset_up}
C {lab_pin.sym} 440 5300 0 0 {name=l314 lab=vp}
C {lab_pin.sym} 480 5330 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 480 5300 0 1 {name=l316 lab=vdd}
T {matches Nup_tap_src} 400 5345 0 0 0.2 0.2 {}
C {pfet.sym} 800 5300 0 0 {name=Nnpair_diode model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 5270 0 1 {name=l317 lab=npair_mirror}
C {lab_pin.sym} 780 5300 0 0 {name=l318 lab=npair_mirror}
C {lab_pin.sym} 820 5330 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 820 5300 0 1 {name=l320 lab=vdd}
T {15:1 to Nout_p sets about 110 uA} 740 5345 0 0 0.2 0.2 {}
C {pfet.sym} 1140 5300 0 0 {name=Nnpair_load model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1160 5270 0 1 {name=l321 lab=pgate}
C {lab_pin.sym} 1120 5300 0 0 {name=l322 lab=npair_mirror}
C {lab_pin.sym} 1160 5330 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1160 5300 0 1 {name=l324 lab=vdd}
T {matches Nnpair_diode} 1080 5345 0 0 0.2 0.2 {}
C {pfet.sym} -560 5530 0 0 {name=Nppair_tail model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} -540 5500 0 1 {name=l325 lab=ppair_tail}
C {lab_pin.sym} -580 5530 0 0 {name=l326 lab=vp}
C {lab_pin.sym} -540 5560 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} -540 5530 0 1 {name=l328 lab=vdd}
T {two core units, about 10 uA} -620 5575 0 0 0.2 0.2 {}
C {pfet.sym} -220 5530 0 0 {name=Nppair_in model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} -200 5500 0 1 {name=l329 lab=ngate}
C {lab_pin.sym} -240 5530 0 0 {name=l330 lab=vtap}
C {lab_pin.sym} -200 5560 0 1 {name=l331 lab=ppair_tail}
C {lab_pin.sym} -200 5530 0 1 {name=l332 lab=vdd}
T {direct pair serves the lower taps} -280 5575 0 0 0.2 0.2 {}
C {pfet.sym} 120 5530 0 0 {name=Nppair_fb model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 140 5500 0 1 {name=l333 lab=ppair_mirror}
C {lab_pin.sym} 100 5530 0 0 {name=l334 lab=vset}
C {lab_pin.sym} 140 5560 0 1 {name=l335 lab=ppair_tail}
C {lab_pin.sym} 140 5530 0 1 {name=l336 lab=vdd}
T {direct pair serves the lower taps} 60 5575 0 0 0.2 0.2 {}
C {pfet.sym} 460 5530 0 0 {name=Npshift_tail model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 480 5500 0 1 {name=l337 lab=pshift_tail}
C {lab_pin.sym} 440 5530 0 0 {name=l338 lab=vp}
C {lab_pin.sym} 480 5560 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 480 5530 0 1 {name=l340 lab=vdd}
T {two core units, about 10 uA} 400 5575 0 0 0.2 0.2 {}
C {pfet.sym} 800 5530 0 0 {name=Npshift_in model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 820 5500 0 1 {name=l341 lab=ngate}
C {lab_pin.sym} 780 5530 0 0 {name=l342 lab=tap_down}
C {lab_pin.sym} 820 5560 0 1 {name=l343 lab=pshift_tail}
C {lab_pin.sym} 820 5530 0 1 {name=l344 lab=vdd}
T {shifted pair serves the upper taps} 740 5575 0 0 0.2 0.2 {}
C {pfet.sym} 1140 5530 0 0 {name=Npshift_fb model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1160 5500 0 1 {name=l345 lab=ppair_mirror}
C {lab_pin.sym} 1120 5530 0 0 {name=l346 lab=vset_down}
C {lab_pin.sym} 1160 5560 0 1 {name=l347 lab=pshift_tail}
C {lab_pin.sym} 1160 5530 0 1 {name=l348 lab=vdd}
T {shifted pair serves the upper taps} 1080 5575 0 0 0.2 0.2 {}
C {nfet.sym} -560 5760 0 0 {name=Ndown_tap model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} -540 5730 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} -580 5760 0 0 {name=l350 lab=vtap}
C {lab_pin.sym} -540 5790 0 1 {name=l351 lab=tap_down}
C {lab_pin.sym} -540 5760 0 1 {name=l352 lab=vss}
T {follower, shifts down by one Vgs} -620 5805 0 0 0.2 0.2 {}
C {nfet.sym} -220 5760 0 0 {name=Ndown_set model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} -200 5730 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} -240 5760 0 0 {name=l354 lab=vset}
C {lab_pin.sym} -200 5790 0 1 {name=l355 lab=vset_down}
C {lab_pin.sym} -200 5760 0 1 {name=l356 lab=vss}
T {matches Ndown_tap} -280 5805 0 0 0.2 0.2 {}
C {nfet.sym} 120 5760 0 0 {name=Ndown_tap_sink model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 140 5730 0 1 {name=l357 lab=tap_down}
C {lab_pin.sym} 100 5760 0 0 {name=l358 lab=vn}
C {lab_pin.sym} 140 5790 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 140 5760 0 1 {name=l360 lab=vss}
T {half a core unit, 2.6 uA at most} 60 5805 0 0 0.2 0.2 {}
C {nfet.sym} 460 5760 0 0 {name=Ndown_set_sink model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 480 5730 0 1 {name=l361 lab=vset_down}
C {lab_pin.sym} 440 5760 0 0 {name=l362 lab=vn}
C {lab_pin.sym} 480 5790 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 480 5760 0 1 {name=l364 lab=vss}
T {matches Ndown_tap_sink} 400 5805 0 0 0.2 0.2 {}
C {nfet.sym} 800 5760 0 0 {name=Nppair_diode model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 5730 0 1 {name=l365 lab=ppair_mirror}
C {lab_pin.sym} 780 5760 0 0 {name=l366 lab=ppair_mirror}
C {lab_pin.sym} 820 5790 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 820 5760 0 1 {name=l368 lab=vss}
T {10:1 to Nout_n} 740 5805 0 0 0.2 0.2 {}
C {nfet.sym} 1140 5760 0 0 {name=Nppair_load model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1160 5730 0 1 {name=l369 lab=ngate}
C {lab_pin.sym} 1120 5760 0 0 {name=l370 lab=ppair_mirror}
C {lab_pin.sym} 1160 5790 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1160 5760 0 1 {name=l372 lab=vss}
T {matches Nppair_diode} 1080 5805 0 0 0.2 0.2 {}
C {pfet.sym} -560 5990 0 0 {name=Nout_p model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} -540 5960 0 1 {name=l373 lab=vset}
C {lab_pin.sym} -580 5990 0 0 {name=l374 lab=pgate}
C {lab_pin.sym} -540 6020 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} -540 5990 0 1 {name=l376 lab=vdd}
T {1.3 mA into C1 at ss} -620 6035 0 0 0.2 0.2 {}
C {nfet.sym} -220 5990 0 0 {name=Nout_n model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} -200 5960 0 1 {name=l377 lab=vset}
C {lab_pin.sym} -240 5990 0 0 {name=l378 lab=ngate}
C {lab_pin.sym} -200 6020 0 1 {name=l379 lab=vss}
C {lab_pin.sym} -200 5990 0 1 {name=l380 lab=vss}
T {1.3 mA into C1 at ss} -280 6035 0 0 0.2 0.2 {}
C {pfet.sym} 120 5990 0 0 {name=Nout_offp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 5960 0 1 {name=l381 lab=pgate}
C {lab_pin.sym} 100 5990 0 0 {name=l382 lab=en}
C {lab_pin.sym} 140 6020 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 140 5990 0 1 {name=l384 lab=vdd}
T {minimum, parks the output off} 60 6035 0 0 0.2 0.2 {}
C {nfet.sym} 460 5990 0 0 {name=Nout_offn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 5960 0 1 {name=l385 lab=ngate}
C {lab_pin.sym} 440 5990 0 0 {name=l386 lab=enb}
C {lab_pin.sym} 480 6020 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 480 5990 0 1 {name=l388 lab=vss}
T {minimum, parks the output off} 400 6035 0 0 0.2 0.2 {}
C {nfet.sym} 800 5990 0 0 {name=Nvset_park model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 5960 0 1 {name=l389 lab=vset}
C {lab_pin.sym} 780 5990 0 0 {name=l390 lab=enb}
C {lab_pin.sym} 820 6020 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 820 5990 0 1 {name=l392 lab=vss}
T {two fins hold vset at vss when off} 740 6035 0 0 0.2 0.2 {}
C {capacitor.sym} 1140 5990 0 0 {name=Ccomp_p value="\{40f*cfactor\}"}
C {lab_pin.sym} 1140 5960 0 0 {name=l393 lab=vset}
C {lab_pin.sym} 1140 6020 0 0 {name=l394 lab=pgate}
T {Miller, stable loaded or bare} 1080 6035 0 0 0.2 0.2 {}
C {capacitor.sym} -560 6220 0 0 {name=Ccomp_n value="\{40f*cfactor\}"}
C {lab_pin.sym} -560 6190 0 0 {name=l395 lab=vset}
C {lab_pin.sym} -560 6250 0 0 {name=l396 lab=ngate}
T {Miller, stable loaded or bare} -620 6265 0 0 0.2 0.2 {}
T {Wire loads} -700 6490 0 0 0.35 0.35 {}
L 4 -700 6530 1340 6530 {}
C {capacitor.sym} -560 6640 0 0 {name=Cw_enb value="\{cwire\}"}
C {lab_pin.sym} -560 6610 0 0 {name=l397 lab=enb}
C {lab_pin.sym} -560 6670 0 0 {name=l398 lab=vss}
T {wire load} -620 6685 0 0 0.2 0.2 {}
C {capacitor.sym} -390 6640 0 0 {name=Cw_kick value="\{cwire\}"}
C {lab_pin.sym} -390 6610 0 0 {name=l399 lab=kick}
C {lab_pin.sym} -390 6670 0 0 {name=l400 lab=vss}
T {wire load} -450 6685 0 0 0.2 0.2 {}
C {capacitor.sym} -220 6640 0 0 {name=Cw_ladder0 value="\{cwire\}"}
C {lab_pin.sym} -220 6610 0 0 {name=l401 lab=ladder0}
C {lab_pin.sym} -220 6670 0 0 {name=l402 lab=vss}
T {wire load} -280 6685 0 0 0.2 0.2 {}
C {capacitor.sym} -50 6640 0 0 {name=Cw_ladder1 value="\{cwire\}"}
C {lab_pin.sym} -50 6610 0 0 {name=l403 lab=ladder1}
C {lab_pin.sym} -50 6670 0 0 {name=l404 lab=vss}
T {wire load} -110 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 120 6640 0 0 {name=Cw_ladder2 value="\{cwire\}"}
C {lab_pin.sym} 120 6610 0 0 {name=l405 lab=ladder2}
C {lab_pin.sym} 120 6670 0 0 {name=l406 lab=vss}
T {wire load} 60 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 290 6640 0 0 {name=Cw_ladder3 value="\{cwire\}"}
C {lab_pin.sym} 290 6610 0 0 {name=l407 lab=ladder3}
C {lab_pin.sym} 290 6670 0 0 {name=l408 lab=vss}
T {wire load} 230 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 460 6640 0 0 {name=Cw_ladder4 value="\{cwire\}"}
C {lab_pin.sym} 460 6610 0 0 {name=l409 lab=ladder4}
C {lab_pin.sym} 460 6670 0 0 {name=l410 lab=vss}
T {wire load} 400 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 630 6640 0 0 {name=Cw_ladder5 value="\{cwire\}"}
C {lab_pin.sym} 630 6610 0 0 {name=l411 lab=ladder5}
C {lab_pin.sym} 630 6670 0 0 {name=l412 lab=vss}
T {wire load} 570 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 800 6640 0 0 {name=Cw_ladder6 value="\{cwire\}"}
C {lab_pin.sym} 800 6610 0 0 {name=l413 lab=ladder6}
C {lab_pin.sym} 800 6670 0 0 {name=l414 lab=vss}
T {wire load} 740 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 970 6640 0 0 {name=Cw_ladder7 value="\{cwire\}"}
C {lab_pin.sym} 970 6610 0 0 {name=l415 lab=ladder7}
C {lab_pin.sym} 970 6670 0 0 {name=l416 lab=vss}
T {wire load} 910 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 1140 6640 0 0 {name=Cw_ladder8 value="\{cwire\}"}
C {lab_pin.sym} 1140 6610 0 0 {name=l417 lab=ladder8}
C {lab_pin.sym} 1140 6670 0 0 {name=l418 lab=vss}
T {wire load} 1080 6685 0 0 0.2 0.2 {}
C {capacitor.sym} 1310 6640 0 0 {name=Cw_ladder_top value="\{cwire\}"}
C {lab_pin.sym} 1310 6610 0 0 {name=l419 lab=ladder_top}
C {lab_pin.sym} 1310 6670 0 0 {name=l420 lab=vss}
T {wire load} 1250 6685 0 0 0.2 0.2 {}
C {capacitor.sym} -560 6870 0 0 {name=Cw_ngate value="\{cwire\}"}
C {lab_pin.sym} -560 6840 0 0 {name=l421 lab=ngate}
C {lab_pin.sym} -560 6900 0 0 {name=l422 lab=vss}
T {wire load} -620 6915 0 0 0.2 0.2 {}
C {capacitor.sym} -390 6870 0 0 {name=Cw_npair_mirror value="\{cwire\}"}
C {lab_pin.sym} -390 6840 0 0 {name=l423 lab=npair_mirror}
C {lab_pin.sym} -390 6900 0 0 {name=l424 lab=vss}
T {wire load} -450 6915 0 0 0.2 0.2 {}
C {capacitor.sym} -220 6870 0 0 {name=Cw_npair_tail value="\{cwire\}"}
C {lab_pin.sym} -220 6840 0 0 {name=l425 lab=npair_tail}
C {lab_pin.sym} -220 6900 0 0 {name=l426 lab=vss}
T {wire load} -280 6915 0 0 0.2 0.2 {}
C {capacitor.sym} -50 6870 0 0 {name=Cw_nshift_tail value="\{cwire\}"}
C {lab_pin.sym} -50 6840 0 0 {name=l427 lab=nshift_tail}
C {lab_pin.sym} -50 6900 0 0 {name=l428 lab=vss}
T {wire load} -110 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 120 6870 0 0 {name=Cw_pgate value="\{cwire\}"}
C {lab_pin.sym} 120 6840 0 0 {name=l429 lab=pgate}
C {lab_pin.sym} 120 6900 0 0 {name=l430 lab=vss}
T {wire load} 60 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 290 6870 0 0 {name=Cw_pick1_0 value="\{cwire\}"}
C {lab_pin.sym} 290 6840 0 0 {name=l431 lab=pick1_0}
C {lab_pin.sym} 290 6900 0 0 {name=l432 lab=vss}
T {wire load} 230 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 460 6870 0 0 {name=Cw_pick1_1 value="\{cwire\}"}
C {lab_pin.sym} 460 6840 0 0 {name=l433 lab=pick1_1}
C {lab_pin.sym} 460 6900 0 0 {name=l434 lab=vss}
T {wire load} 400 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 630 6870 0 0 {name=Cw_pick1_2 value="\{cwire\}"}
C {lab_pin.sym} 630 6840 0 0 {name=l435 lab=pick1_2}
C {lab_pin.sym} 630 6900 0 0 {name=l436 lab=vss}
T {wire load} 570 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 800 6870 0 0 {name=Cw_pick1_3 value="\{cwire\}"}
C {lab_pin.sym} 800 6840 0 0 {name=l437 lab=pick1_3}
C {lab_pin.sym} 800 6900 0 0 {name=l438 lab=vss}
T {wire load} 740 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 970 6870 0 0 {name=Cw_pick2_0 value="\{cwire\}"}
C {lab_pin.sym} 970 6840 0 0 {name=l439 lab=pick2_0}
C {lab_pin.sym} 970 6900 0 0 {name=l440 lab=vss}
T {wire load} 910 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 1140 6870 0 0 {name=Cw_pick2_1 value="\{cwire\}"}
C {lab_pin.sym} 1140 6840 0 0 {name=l441 lab=pick2_1}
C {lab_pin.sym} 1140 6900 0 0 {name=l442 lab=vss}
T {wire load} 1080 6915 0 0 0.2 0.2 {}
C {capacitor.sym} 1310 6870 0 0 {name=Cw_pick3 value="\{cwire\}"}
C {lab_pin.sym} 1310 6840 0 0 {name=l443 lab=pick3}
C {lab_pin.sym} 1310 6900 0 0 {name=l444 lab=vss}
T {wire load} 1250 6915 0 0 0.2 0.2 {}
C {capacitor.sym} -560 7100 0 0 {name=Cw_ppair_mirror value="\{cwire\}"}
C {lab_pin.sym} -560 7070 0 0 {name=l445 lab=ppair_mirror}
C {lab_pin.sym} -560 7130 0 0 {name=l446 lab=vss}
T {wire load} -620 7145 0 0 0.2 0.2 {}
C {capacitor.sym} -390 7100 0 0 {name=Cw_ppair_tail value="\{cwire\}"}
C {lab_pin.sym} -390 7070 0 0 {name=l447 lab=ppair_tail}
C {lab_pin.sym} -390 7130 0 0 {name=l448 lab=vss}
T {wire load} -450 7145 0 0 0.2 0.2 {}
C {capacitor.sym} -220 7100 0 0 {name=Cw_pshift_tail value="\{cwire\}"}
C {lab_pin.sym} -220 7070 0 0 {name=l449 lab=pshift_tail}
C {lab_pin.sym} -220 7130 0 0 {name=l450 lab=vss}
T {wire load} -280 7145 0 0 0.2 0.2 {}
C {capacitor.sym} -50 7100 0 0 {name=Cw_ref_gate value="\{cwire\}"}
C {lab_pin.sym} -50 7070 0 0 {name=l451 lab=ref_gate}
C {lab_pin.sym} -50 7130 0 0 {name=l452 lab=vss}
T {wire load} -110 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 120 7100 0 0 {name=Cw_ref_mirror value="\{cwire\}"}
C {lab_pin.sym} 120 7070 0 0 {name=l453 lab=ref_mirror}
C {lab_pin.sym} 120 7130 0 0 {name=l454 lab=vss}
T {wire load} 60 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 290 7100 0 0 {name=Cw_ref_tail value="\{cwire\}"}
C {lab_pin.sym} 290 7070 0 0 {name=l455 lab=ref_tail}
C {lab_pin.sym} 290 7130 0 0 {name=l456 lab=vss}
T {wire load} 230 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 460 7100 0 0 {name=Cw_tap_down value="\{cwire\}"}
C {lab_pin.sym} 460 7070 0 0 {name=l457 lab=tap_down}
C {lab_pin.sym} 460 7130 0 0 {name=l458 lab=vss}
T {wire load} 400 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 630 7100 0 0 {name=Cw_tap_up value="\{cwire\}"}
C {lab_pin.sym} 630 7070 0 0 {name=l459 lab=tap_up}
C {lab_pin.sym} 630 7130 0 0 {name=l460 lab=vss}
T {wire load} 570 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 800 7100 0 0 {name=Cw_tapb0 value="\{cwire\}"}
C {lab_pin.sym} 800 7070 0 0 {name=l461 lab=tapb0}
C {lab_pin.sym} 800 7130 0 0 {name=l462 lab=vss}
T {wire load} 740 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 970 7100 0 0 {name=Cw_tapb1 value="\{cwire\}"}
C {lab_pin.sym} 970 7070 0 0 {name=l463 lab=tapb1}
C {lab_pin.sym} 970 7130 0 0 {name=l464 lab=vss}
T {wire load} 910 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 1140 7100 0 0 {name=Cw_tapb2 value="\{cwire\}"}
C {lab_pin.sym} 1140 7070 0 0 {name=l465 lab=tapb2}
C {lab_pin.sym} 1140 7130 0 0 {name=l466 lab=vss}
T {wire load} 1080 7145 0 0 0.2 0.2 {}
C {capacitor.sym} 1310 7100 0 0 {name=Cw_tapb3 value="\{cwire\}"}
C {lab_pin.sym} 1310 7070 0 0 {name=l467 lab=tapb3}
C {lab_pin.sym} 1310 7130 0 0 {name=l468 lab=vss}
T {wire load} 1250 7145 0 0 0.2 0.2 {}
C {capacitor.sym} -560 7330 0 0 {name=Cw_vbeta value="\{cwire\}"}
C {lab_pin.sym} -560 7300 0 0 {name=l469 lab=vbeta}
C {lab_pin.sym} -560 7360 0 0 {name=l470 lab=vss}
T {wire load} -620 7375 0 0 0.2 0.2 {}
C {capacitor.sym} -390 7330 0 0 {name=Cw_vn value="\{cwire\}"}
C {lab_pin.sym} -390 7300 0 0 {name=l471 lab=vn}
C {lab_pin.sym} -390 7360 0 0 {name=l472 lab=vss}
T {wire load} -450 7375 0 0 0.2 0.2 {}
C {capacitor.sym} -220 7330 0 0 {name=Cw_vp value="\{cwire\}"}
C {lab_pin.sym} -220 7300 0 0 {name=l473 lab=vp}
C {lab_pin.sym} -220 7360 0 0 {name=l474 lab=vss}
T {wire load} -280 7375 0 0 0.2 0.2 {}
C {capacitor.sym} -50 7330 0 0 {name=Cw_vsense value="\{cwire\}"}
C {lab_pin.sym} -50 7300 0 0 {name=l475 lab=vsense}
C {lab_pin.sym} -50 7360 0 0 {name=l476 lab=vss}
T {wire load} -110 7375 0 0 0.2 0.2 {}
C {capacitor.sym} 120 7330 0 0 {name=Cw_vset_down value="\{cwire\}"}
C {lab_pin.sym} 120 7300 0 0 {name=l477 lab=vset_down}
C {lab_pin.sym} 120 7360 0 0 {name=l478 lab=vss}
T {wire load} 60 7375 0 0 0.2 0.2 {}
C {capacitor.sym} 290 7330 0 0 {name=Cw_vset_up value="\{cwire\}"}
C {lab_pin.sym} 290 7300 0 0 {name=l479 lab=vset_up}
C {lab_pin.sym} 290 7360 0 0 {name=l480 lab=vss}
T {wire load} 230 7375 0 0 0.2 0.2 {}
C {capacitor.sym} 460 7330 0 0 {name=Cw_vtap value="\{cwire\}"}
C {lab_pin.sym} 460 7300 0 0 {name=l481 lab=vtap}
C {lab_pin.sym} 460 7360 0 0 {name=l482 lab=vss}
T {wire load} 400 7375 0 0 0.2 0.2 {}
