v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
pfd.sch             tristate phase-frequency detector with TSPC flops
================================================================} -420 -420 0 0 0.4 0.4 {}
T {Ports
---------} -380 -80 0 0 0.35 0.35 {}
C {ipin.sym} -340 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -340 40 0 0 {name=p2 lab=div}
C {ipin.sym} -340 20 0 0 {name=p9 lab=rst}
C {opin.sym} -340 80 0 0 {name=p3 lab=up}
C {opin.sym} -340 120 0 0 {name=p4 lab=upb}
C {opin.sym} -340 160 0 0 {name=p5 lab=dn}
C {opin.sym} -340 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -340 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -340 280 0 0 {name=p8 lab=vss}
T {Reference flop
------------------} 60 -50 0 0 0.35 0.35 {}
C {pfet.sym} 120 60 2 1 {name=Nref_rst_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 60 0 0 {name=l1 lab=clear}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 140 90 0 1 {name=l3 lab=ref_p}
N 140 60 260 60 {}
C {lab_pin.sym} 260 60 0 1 {name=l4 lab=vdd}
T {minimum, blocks the precharge during reset} 60 106 0 0 0.2 0.2 {}
C {pfet.sym} 120 250 2 1 {name=Nref_clk_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 250 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 140 220 0 1 {name=l6 lab=ref_p}
C {lab_pin.sym} 140 280 0 1 {name=l7 lab=ref_arm}
N 140 250 260 250 {}
C {lab_pin.sym} 260 250 0 1 {name=l8 lab=vdd}
T {minimum, arms the flop while the clock is low} 60 296 0 0 0.2 0.2 {}
C {nfet.sym} 120 440 0 0 {name=Nref_rst_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 440 0 0 {name=l9 lab=clear}
C {lab_pin.sym} 140 410 0 1 {name=l10 lab=ref_arm}
C {lab_pin.sym} 140 470 0 1 {name=l11 lab=vss}
N 140 440 260 440 {}
C {lab_pin.sym} 260 440 0 1 {name=l12 lab=vss}
T {minimum, clears the arm node} 60 486 0 0 0.2 0.2 {}
C {pfet.sym} 120 630 2 1 {name=Nref_arm_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 100 630 0 0 {name=l13 lab=ref_arm}
C {lab_pin.sym} 140 600 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 140 660 0 1 {name=l15 lab=up_n}
N 140 630 260 630 {}
C {lab_pin.sym} 260 630 0 1 {name=l16 lab=vdd}
T {two fins, ends the pulse quickly} 60 676 0 0 0.2 0.2 {}
C {nfet.sym} 120 820 0 0 {name=Nref_clk_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 100 820 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 140 790 0 1 {name=l18 lab=up_n}
C {lab_pin.sym} 140 850 0 1 {name=l19 lab=ref_n}
N 140 820 260 820 {}
C {lab_pin.sym} 260 820 0 1 {name=l20 lab=vss}
T {two fins, sharp start of the pulse} 60 866 0 0 0.2 0.2 {}
C {nfet.sym} 120 1010 0 0 {name=Nref_arm_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 100 1010 0 0 {name=l21 lab=ref_arm}
C {lab_pin.sym} 140 980 0 1 {name=l22 lab=ref_n}
C {lab_pin.sym} 140 1040 0 1 {name=l23 lab=vss}
N 140 1010 260 1010 {}
C {lab_pin.sym} 260 1010 0 1 {name=l24 lab=vss}
T {matches the clock device in the stack} 60 1056 0 0 0.2 0.2 {}
T {Divider flop
----------------} 480 -50 0 0 0.35 0.35 {}
C {pfet.sym} 540 60 2 1 {name=Ndiv_rst_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 60 0 0 {name=l25 lab=clear}
C {lab_pin.sym} 560 30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 560 90 0 1 {name=l27 lab=div_p}
N 560 60 680 60 {}
C {lab_pin.sym} 680 60 0 1 {name=l28 lab=vdd}
T {minimum, blocks the precharge during reset} 480 106 0 0 0.2 0.2 {}
C {pfet.sym} 540 250 2 1 {name=Ndiv_clk_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 250 0 0 {name=l29 lab=div}
C {lab_pin.sym} 560 220 0 1 {name=l30 lab=div_p}
C {lab_pin.sym} 560 280 0 1 {name=l31 lab=div_arm}
N 560 250 680 250 {}
C {lab_pin.sym} 680 250 0 1 {name=l32 lab=vdd}
T {minimum, arms the flop while the clock is low} 480 296 0 0 0.2 0.2 {}
C {nfet.sym} 540 440 0 0 {name=Ndiv_rst_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 440 0 0 {name=l33 lab=clear}
C {lab_pin.sym} 560 410 0 1 {name=l34 lab=div_arm}
C {lab_pin.sym} 560 470 0 1 {name=l35 lab=vss}
N 560 440 680 440 {}
C {lab_pin.sym} 680 440 0 1 {name=l36 lab=vss}
T {minimum, clears the arm node} 480 486 0 0 0.2 0.2 {}
C {pfet.sym} 540 630 2 1 {name=Ndiv_arm_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 630 0 0 {name=l37 lab=div_arm}
C {lab_pin.sym} 560 600 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 560 660 0 1 {name=l39 lab=dn_n}
N 560 630 680 630 {}
C {lab_pin.sym} 680 630 0 1 {name=l40 lab=vdd}
T {two fins, ends the pulse quickly} 480 676 0 0 0.2 0.2 {}
C {nfet.sym} 540 820 0 0 {name=Ndiv_clk_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 820 0 0 {name=l41 lab=div}
C {lab_pin.sym} 560 790 0 1 {name=l42 lab=dn_n}
C {lab_pin.sym} 560 850 0 1 {name=l43 lab=div_n}
N 560 820 680 820 {}
C {lab_pin.sym} 680 820 0 1 {name=l44 lab=vss}
T {two fins, sharp start of the pulse} 480 866 0 0 0.2 0.2 {}
C {nfet.sym} 540 1010 0 0 {name=Ndiv_arm_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 1010 0 0 {name=l45 lab=div_arm}
C {lab_pin.sym} 560 980 0 1 {name=l46 lab=div_n}
C {lab_pin.sym} 560 1040 0 1 {name=l47 lab=vss}
N 560 1010 680 1010 {}
C {lab_pin.sym} 680 1010 0 1 {name=l48 lab=vss}
T {matches the clock device in the stack} 480 1056 0 0 0.2 0.2 {}
T {Reset AND
-------------} 900 -50 0 0 0.35 0.35 {}
C {pfet.sym} 960 60 2 1 {name=Nboth_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 60 0 0 {name=l49 lab=up_n}
C {lab_pin.sym} 980 30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 980 90 0 1 {name=l51 lab=rst_p}
N 980 60 1100 60 {}
C {lab_pin.sym} 1100 60 0 1 {name=l52 lab=vdd}
T {two fins in series, balances the NOR edges} 900 106 0 0 0.2 0.2 {}
C {pfet.sym} 960 250 2 1 {name=Nboth_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 250 0 0 {name=l53 lab=dn_n}
C {lab_pin.sym} 980 220 0 1 {name=l54 lab=rst_p}
C {lab_pin.sym} 980 280 0 1 {name=l55 lab=both}
N 980 250 1100 250 {}
C {lab_pin.sym} 1100 250 0 1 {name=l56 lab=vdd}
T {two fins in series, balances the NOR edges} 900 296 0 0 0.2 0.2 {}
C {nfet.sym} 960 440 0 0 {name=Nboth_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 440 0 0 {name=l57 lab=up_n}
C {lab_pin.sym} 980 410 0 1 {name=l58 lab=both}
C {lab_pin.sym} 980 470 0 1 {name=l59 lab=vss}
N 980 440 1100 440 {}
C {lab_pin.sym} 1100 440 0 1 {name=l60 lab=vss}
T {minimum, parallel pull-down} 900 486 0 0 0.2 0.2 {}
C {nfet.sym} 960 630 0 0 {name=Nboth_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 630 0 0 {name=l61 lab=dn_n}
C {lab_pin.sym} 980 600 0 1 {name=l62 lab=both}
C {lab_pin.sym} 980 660 0 1 {name=l63 lab=vss}
N 980 630 1100 630 {}
C {lab_pin.sym} 1100 630 0 1 {name=l64 lab=vss}
T {minimum, parallel pull-down} 900 676 0 0 0.2 0.2 {}
T {Reset delay
---------------} 1320 -50 0 0 0.35 0.35 {}
C {pfet.sym} 1380 60 2 1 {name=Ndelay1_p model=pmos_lvt l=30n nfin=1}
C {lab_pin.sym} 1360 60 0 0 {name=l65 lab=both}
C {lab_pin.sym} 1400 30 0 1 {name=l66 lab=hold_p}
C {lab_pin.sym} 1400 90 0 1 {name=l67 lab=delay1}
N 1400 60 1520 60 {}
C {lab_pin.sym} 1520 60 0 1 {name=l68 lab=vdd}
T {l=30n, the chain adds about 25 ps} 1320 106 0 0 0.2 0.2 {}
C {nfet.sym} 1380 250 0 0 {name=Ndelay1_n model=nmos_lvt l=30n nfin=1}
C {lab_pin.sym} 1360 250 0 0 {name=l69 lab=both}
C {lab_pin.sym} 1400 220 0 1 {name=l70 lab=delay1}
C {lab_pin.sym} 1400 280 0 1 {name=l71 lab=vss}
N 1400 250 1520 250 {}
C {lab_pin.sym} 1520 250 0 1 {name=l72 lab=vss}
T {l=30n, the chain adds about 25 ps} 1320 296 0 0 0.2 0.2 {}
C {pfet.sym} 1380 440 2 1 {name=Ndelay2_p model=pmos_lvt l=30n nfin=1}
C {lab_pin.sym} 1360 440 0 0 {name=l73 lab=delay1}
C {lab_pin.sym} 1400 410 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1400 470 0 1 {name=l75 lab=delay2}
N 1400 440 1520 440 {}
C {lab_pin.sym} 1520 440 0 1 {name=l76 lab=vdd}
T {l=30n, slow stage} 1320 486 0 0 0.2 0.2 {}
C {nfet.sym} 1380 630 0 0 {name=Ndelay2_n model=nmos_lvt l=30n nfin=1}
C {lab_pin.sym} 1360 630 0 0 {name=l77 lab=delay1}
C {lab_pin.sym} 1400 600 0 1 {name=l78 lab=delay2}
C {lab_pin.sym} 1400 660 0 1 {name=l79 lab=vss}
N 1400 630 1520 630 {}
C {lab_pin.sym} 1520 630 0 1 {name=l80 lab=vss}
T {l=30n, slow stage} 1320 676 0 0 0.2 0.2 {}
C {pfet.sym} 1380 820 2 1 {name=Ndelay3_p model=pmos_lvt l=30n nfin=1}
C {lab_pin.sym} 1360 820 0 0 {name=l81 lab=delay2}
C {lab_pin.sym} 1400 790 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1400 850 0 1 {name=l83 lab=delay3}
N 1400 820 1520 820 {}
C {lab_pin.sym} 1520 820 0 1 {name=l84 lab=vdd}
T {l=30n, slow stage} 1320 866 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1010 0 0 {name=Ndelay3_n model=nmos_lvt l=30n nfin=1}
C {lab_pin.sym} 1360 1010 0 0 {name=l85 lab=delay2}
C {lab_pin.sym} 1400 980 0 1 {name=l86 lab=delay3}
C {lab_pin.sym} 1400 1040 0 1 {name=l87 lab=vss}
N 1400 1010 1520 1010 {}
C {lab_pin.sym} 1520 1010 0 1 {name=l88 lab=vss}
T {l=30n, slow stage} 1320 1056 0 0 0.2 0.2 {}
C {pfet.sym} 1380 1200 2 1 {name=Nclear_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 1200 0 0 {name=l89 lab=delay3}
C {lab_pin.sym} 1400 1170 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1400 1230 0 1 {name=l91 lab=clear}
N 1400 1200 1520 1200 {}
C {lab_pin.sym} 1520 1200 0 1 {name=l92 lab=vdd}
T {two fins, drives both flops} 1320 1246 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1390 0 0 {name=Nclear_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 1390 0 0 {name=l93 lab=delay3}
C {lab_pin.sym} 1400 1360 0 1 {name=l94 lab=clear}
C {lab_pin.sym} 1400 1420 0 1 {name=l95 lab=vss}
N 1400 1390 1520 1390 {}
C {lab_pin.sym} 1520 1390 0 1 {name=l96 lab=vss}
T {two fins, drives both flops} 1320 1436 0 0 0.2 0.2 {}
C {pfet.sym} 1380 1580 2 1 {name=Nhold_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 1580 0 0 {name=l197 lab=rst}
C {lab_pin.sym} 1400 1550 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1400 1610 0 1 {name=l199 lab=hold_p}
N 1400 1580 1520 1580 {}
C {lab_pin.sym} 1520 1580 0 1 {name=l200 lab=vdd}
T {two fins in series, adds little delay} 1320 1626 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1770 0 0 {name=Nhold_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 1770 0 0 {name=l201 lab=rst}
C {lab_pin.sym} 1400 1740 0 1 {name=l202 lab=delay1}
C {lab_pin.sym} 1400 1800 0 1 {name=l203 lab=vss}
N 1400 1770 1520 1770 {}
C {lab_pin.sym} 1520 1770 0 1 {name=l204 lab=vss}
T {minimum, rst holds clear high} 1320 1816 0 0 0.2 0.2 {}
T {Up drivers
--------------} 1740 -50 0 0 0.35 0.35 {}
C {pfet.sym} 1800 60 2 1 {name=Nup_inv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 60 0 0 {name=l97 lab=up_n}
C {lab_pin.sym} 1820 30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1820 90 0 1 {name=l99 lab=up_inv}
N 1820 60 1940 60 {}
C {lab_pin.sym} 1940 60 0 1 {name=l100 lab=vdd}
T {two fins, delay equal to the pass gate} 1740 106 0 0 0.2 0.2 {}
C {nfet.sym} 1800 250 0 0 {name=Nup_inv_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 250 0 0 {name=l101 lab=up_n}
C {lab_pin.sym} 1820 220 0 1 {name=l102 lab=up_inv}
C {lab_pin.sym} 1820 280 0 1 {name=l103 lab=vss}
N 1820 250 1940 250 {}
C {lab_pin.sym} 1940 250 0 1 {name=l104 lab=vss}
T {two fins, delay equal to the pass gate} 1740 296 0 0 0.2 0.2 {}
C {pfet.sym} 1800 440 2 1 {name=Nup_pass_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 440 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1820 410 0 1 {name=l106 lab=up_n}
C {lab_pin.sym} 1820 470 0 1 {name=l107 lab=up_pass}
N 1820 440 1940 440 {}
C {lab_pin.sym} 1940 440 0 1 {name=l108 lab=vdd}
T {minimum, always-on delay match} 1740 486 0 0 0.2 0.2 {}
C {nfet.sym} 1800 630 0 0 {name=Nup_pass_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 630 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1820 600 0 1 {name=l110 lab=up_pass}
C {lab_pin.sym} 1820 660 0 1 {name=l111 lab=up_n}
N 1820 630 1940 630 {}
C {lab_pin.sym} 1940 630 0 1 {name=l112 lab=vss}
T {minimum, always-on delay match} 1740 676 0 0 0.2 0.2 {}
C {pfet.sym} 1800 820 2 1 {name=Nup_p model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1780 820 0 0 {name=l113 lab=up_pass}
C {lab_pin.sym} 1820 790 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1820 850 0 1 {name=l115 lab=up}
N 1820 820 1940 820 {}
C {lab_pin.sym} 1940 820 0 1 {name=l116 lab=vdd}
T {5 fins against 6, see note} 1740 866 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1010 0 0 {name=Nup_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1780 1010 0 0 {name=l117 lab=up_pass}
C {lab_pin.sym} 1820 980 0 1 {name=l118 lab=up}
C {lab_pin.sym} 1820 1040 0 1 {name=l119 lab=vss}
N 1820 1010 1940 1010 {}
C {lab_pin.sym} 1940 1010 0 1 {name=l120 lab=vss}
T {6 fins against 5, see note} 1740 1056 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1200 2 1 {name=Nupb_p model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1780 1200 0 0 {name=l121 lab=up_inv}
C {lab_pin.sym} 1820 1170 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l123 lab=upb}
N 1820 1200 1940 1200 {}
C {lab_pin.sym} 1940 1200 0 1 {name=l124 lab=vdd}
T {5 fins against 6, see note} 1740 1246 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1390 0 0 {name=Nupb_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1780 1390 0 0 {name=l125 lab=up_inv}
C {lab_pin.sym} 1820 1360 0 1 {name=l126 lab=upb}
C {lab_pin.sym} 1820 1420 0 1 {name=l127 lab=vss}
N 1820 1390 1940 1390 {}
C {lab_pin.sym} 1940 1390 0 1 {name=l128 lab=vss}
T {6 fins against 5, see note} 1740 1436 0 0 0.2 0.2 {}
T {Down drivers
----------------} 2160 -50 0 0 0.35 0.35 {}
C {pfet.sym} 2220 60 2 1 {name=Ndn_inv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2200 60 0 0 {name=l129 lab=dn_n}
C {lab_pin.sym} 2240 30 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2240 90 0 1 {name=l131 lab=dn_inv}
N 2240 60 2360 60 {}
C {lab_pin.sym} 2360 60 0 1 {name=l132 lab=vdd}
T {two fins, delay equal to the pass gate} 2160 106 0 0 0.2 0.2 {}
C {nfet.sym} 2220 250 0 0 {name=Ndn_inv_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2200 250 0 0 {name=l133 lab=dn_n}
C {lab_pin.sym} 2240 220 0 1 {name=l134 lab=dn_inv}
C {lab_pin.sym} 2240 280 0 1 {name=l135 lab=vss}
N 2240 250 2360 250 {}
C {lab_pin.sym} 2360 250 0 1 {name=l136 lab=vss}
T {two fins, delay equal to the pass gate} 2160 296 0 0 0.2 0.2 {}
C {pfet.sym} 2220 440 2 1 {name=Ndn_pass_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 440 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2240 410 0 1 {name=l138 lab=dn_n}
C {lab_pin.sym} 2240 470 0 1 {name=l139 lab=dn_pass}
N 2240 440 2360 440 {}
C {lab_pin.sym} 2360 440 0 1 {name=l140 lab=vdd}
T {minimum, always-on delay match} 2160 486 0 0 0.2 0.2 {}
C {nfet.sym} 2220 630 0 0 {name=Ndn_pass_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 630 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2240 600 0 1 {name=l142 lab=dn_pass}
C {lab_pin.sym} 2240 660 0 1 {name=l143 lab=dn_n}
N 2240 630 2360 630 {}
C {lab_pin.sym} 2360 630 0 1 {name=l144 lab=vss}
T {minimum, always-on delay match} 2160 676 0 0 0.2 0.2 {}
C {pfet.sym} 2220 820 2 1 {name=Ndn_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2200 820 0 0 {name=l145 lab=dn_pass}
C {lab_pin.sym} 2240 790 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2240 850 0 1 {name=l147 lab=dn}
N 2240 820 2360 820 {}
C {lab_pin.sym} 2360 820 0 1 {name=l148 lab=vdd}
T {6 fins against 5, see note} 2160 866 0 0 0.2 0.2 {}
C {nfet.sym} 2220 1010 0 0 {name=Ndn_n model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2200 1010 0 0 {name=l149 lab=dn_pass}
C {lab_pin.sym} 2240 980 0 1 {name=l150 lab=dn}
C {lab_pin.sym} 2240 1040 0 1 {name=l151 lab=vss}
N 2240 1010 2360 1010 {}
C {lab_pin.sym} 2360 1010 0 1 {name=l152 lab=vss}
T {5 fins against 6, see note} 2160 1056 0 0 0.2 0.2 {}
C {pfet.sym} 2220 1200 2 1 {name=Ndnb_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2200 1200 0 0 {name=l153 lab=dn_inv}
C {lab_pin.sym} 2240 1170 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2240 1230 0 1 {name=l155 lab=dnb}
N 2240 1200 2360 1200 {}
C {lab_pin.sym} 2360 1200 0 1 {name=l156 lab=vdd}
T {6 fins against 5, see note} 2160 1246 0 0 0.2 0.2 {}
C {nfet.sym} 2220 1390 0 0 {name=Ndnb_n model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2200 1390 0 0 {name=l157 lab=dn_inv}
C {lab_pin.sym} 2240 1360 0 1 {name=l158 lab=dnb}
C {lab_pin.sym} 2240 1420 0 1 {name=l159 lab=vss}
N 2240 1390 2360 1390 {}
C {lab_pin.sym} 2360 1390 0 1 {name=l160 lab=vss}
T {5 fins against 6, see note} 2160 1436 0 0 0.2 0.2 {}
T {The flops are dynamic, so an arm node holds its level by charge while its
clock is high. Over a 1.8 ns hold it lost at most 25 mV in a scratch transient
of the schematic at ss, and at ff with 0.665 V and 125 C.

The up pair drives PMOS switches and the down pair NMOS switches, so the up
drivers pull down harder and the down drivers pull up harder. Each switch
pair in the pump then turns on before it turns off, which keeps the static
phase offset (static_offset_ps of the pfd bench) small at every corner.

rst makes the first delay stage a NOR, so while it is high clear stays high
and both flops stay cleared whatever edges arrive. Released with ref high, the
reference flop arms only when ref falls, so the release gives no pulse. After
power-up the node between the series PMOS of the reset gate starts discharged,
so the first reset pulse is about 2.4 ps longer (scratch transient of the pfd
bench deck at tt).} 120 1650 0 0 0.25 0.25 {}
T {Wire loads
--------------} 60 2140 0 0 0.35 0.35 {}
C {capacitor.sym} 120 2250 0 0 {name=Cw_ref_p value=\{cwire\}}
C {lab_pin.sym} 120 2220 0 1 {name=l161 lab=ref_p}
C {lab_pin.sym} 120 2280 0 1 {name=l162 lab=vss}
C {capacitor.sym} 320 2250 0 0 {name=Cw_ref_arm value=\{cwire\}}
C {lab_pin.sym} 320 2220 0 1 {name=l163 lab=ref_arm}
C {lab_pin.sym} 320 2280 0 1 {name=l164 lab=vss}
C {capacitor.sym} 520 2250 0 0 {name=Cw_up_n value=\{cwire\}}
C {lab_pin.sym} 520 2220 0 1 {name=l165 lab=up_n}
C {lab_pin.sym} 520 2280 0 1 {name=l166 lab=vss}
C {capacitor.sym} 720 2250 0 0 {name=Cw_ref_n value=\{cwire\}}
C {lab_pin.sym} 720 2220 0 1 {name=l167 lab=ref_n}
C {lab_pin.sym} 720 2280 0 1 {name=l168 lab=vss}
C {capacitor.sym} 920 2250 0 0 {name=Cw_div_p value=\{cwire\}}
C {lab_pin.sym} 920 2220 0 1 {name=l169 lab=div_p}
C {lab_pin.sym} 920 2280 0 1 {name=l170 lab=vss}
C {capacitor.sym} 1120 2250 0 0 {name=Cw_div_arm value=\{cwire\}}
C {lab_pin.sym} 1120 2220 0 1 {name=l171 lab=div_arm}
C {lab_pin.sym} 1120 2280 0 1 {name=l172 lab=vss}
C {capacitor.sym} 120 2400 0 0 {name=Cw_dn_n value=\{cwire\}}
C {lab_pin.sym} 120 2370 0 1 {name=l173 lab=dn_n}
C {lab_pin.sym} 120 2430 0 1 {name=l174 lab=vss}
C {capacitor.sym} 320 2400 0 0 {name=Cw_div_n value=\{cwire\}}
C {lab_pin.sym} 320 2370 0 1 {name=l175 lab=div_n}
C {lab_pin.sym} 320 2430 0 1 {name=l176 lab=vss}
C {capacitor.sym} 520 2400 0 0 {name=Cw_rst_p value=\{cwire\}}
C {lab_pin.sym} 520 2370 0 1 {name=l177 lab=rst_p}
C {lab_pin.sym} 520 2430 0 1 {name=l178 lab=vss}
C {capacitor.sym} 720 2400 0 0 {name=Cw_both value=\{cwire\}}
C {lab_pin.sym} 720 2370 0 1 {name=l179 lab=both}
C {lab_pin.sym} 720 2430 0 1 {name=l180 lab=vss}
C {capacitor.sym} 920 2400 0 0 {name=Cw_delay1 value=\{cwire\}}
C {lab_pin.sym} 920 2370 0 1 {name=l181 lab=delay1}
C {lab_pin.sym} 920 2430 0 1 {name=l182 lab=vss}
C {capacitor.sym} 1120 2400 0 0 {name=Cw_delay2 value=\{cwire\}}
C {lab_pin.sym} 1120 2370 0 1 {name=l183 lab=delay2}
C {lab_pin.sym} 1120 2430 0 1 {name=l184 lab=vss}
C {capacitor.sym} 120 2550 0 0 {name=Cw_delay3 value=\{cwire\}}
C {lab_pin.sym} 120 2520 0 1 {name=l185 lab=delay3}
C {lab_pin.sym} 120 2580 0 1 {name=l186 lab=vss}
C {capacitor.sym} 320 2550 0 0 {name=Cw_clear value=\{cwire\}}
C {lab_pin.sym} 320 2520 0 1 {name=l187 lab=clear}
C {lab_pin.sym} 320 2580 0 1 {name=l188 lab=vss}
C {capacitor.sym} 520 2550 0 0 {name=Cw_up_inv value=\{cwire\}}
C {lab_pin.sym} 520 2520 0 1 {name=l189 lab=up_inv}
C {lab_pin.sym} 520 2580 0 1 {name=l190 lab=vss}
C {capacitor.sym} 720 2550 0 0 {name=Cw_up_pass value=\{cwire\}}
C {lab_pin.sym} 720 2520 0 1 {name=l191 lab=up_pass}
C {lab_pin.sym} 720 2580 0 1 {name=l192 lab=vss}
C {capacitor.sym} 920 2550 0 0 {name=Cw_dn_inv value=\{cwire\}}
C {lab_pin.sym} 920 2520 0 1 {name=l193 lab=dn_inv}
C {lab_pin.sym} 920 2580 0 1 {name=l194 lab=vss}
C {capacitor.sym} 1120 2550 0 0 {name=Cw_dn_pass value=\{cwire\}}
C {lab_pin.sym} 1120 2520 0 1 {name=l195 lab=dn_pass}
C {lab_pin.sym} 1120 2580 0 1 {name=l196 lab=vss}
C {capacitor.sym} 1320 2550 0 0 {name=Cw_hold_p value=\{cwire\}}
C {lab_pin.sym} 1320 2520 0 1 {name=l205 lab=hold_p}
C {lab_pin.sym} 1320 2580 0 1 {name=l206 lab=vss}
T {one \{cwire\} on every local net} 60 2610 0 0 0.2 0.2 {}
