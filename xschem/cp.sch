v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
cp.sch              current-steering charge pump with replica amplifier
================================================================} -420 -420 0 0 0.4 0.4 {}
T {Ports
---------} -380 -80 0 0 0.35 0.35 {}
C {ipin.sym} -340 0 0 0 {name=p1 lab=up}
C {ipin.sym} -340 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -340 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -340 120 0 0 {name=p4 lab=dnb}
C {iopin.sym} -340 160 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -340 200 0 0 {name=p6 lab=icp_ref}
C {ipin.sym} -340 240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -340 280 0 0 {name=p8 lab=trim2}
C {ipin.sym} -340 320 0 0 {name=p9 lab=trim1}
C {ipin.sym} -340 360 0 0 {name=p10 lab=trim0}
C {ipin.sym} -340 400 0 0 {name=p11 lab=en}
C {iopin.sym} -340 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -340 480 0 0 {name=p13 lab=vss}
T {Enable and trim inverters
-----------------------------} 60 -50 0 0 0.35 0.35 {}
C {pfet.sym} 120 60 2 1 {name=Nen_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 60 0 0 {name=l1 lab=en}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 140 90 0 1 {name=l3 lab=en_n}
N 140 60 260 60 {}
C {lab_pin.sym} 260 60 0 1 {name=l4 lab=vdd}
T {minimum, static control} 60 106 0 0 0.2 0.2 {}
C {nfet.sym} 120 250 0 0 {name=Nen_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 250 0 0 {name=l5 lab=en}
C {lab_pin.sym} 140 220 0 1 {name=l6 lab=en_n}
C {lab_pin.sym} 140 280 0 1 {name=l7 lab=vss}
N 140 250 260 250 {}
C {lab_pin.sym} 260 250 0 1 {name=l8 lab=vss}
T {minimum, static control} 60 296 0 0 0.2 0.2 {}
C {pfet.sym} 120 440 2 1 {name=Ntrim3_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 440 0 0 {name=l9 lab=trim3}
C {lab_pin.sym} 140 410 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 140 470 0 1 {name=l11 lab=trim3_n}
N 140 440 260 440 {}
C {lab_pin.sym} 260 440 0 1 {name=l12 lab=vdd}
T {minimum, static control} 60 486 0 0 0.2 0.2 {}
C {nfet.sym} 120 630 0 0 {name=Ntrim3_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 630 0 0 {name=l13 lab=trim3}
C {lab_pin.sym} 140 600 0 1 {name=l14 lab=trim3_n}
C {lab_pin.sym} 140 660 0 1 {name=l15 lab=vss}
N 140 630 260 630 {}
C {lab_pin.sym} 260 630 0 1 {name=l16 lab=vss}
T {minimum, static control} 60 676 0 0 0.2 0.2 {}
C {pfet.sym} 120 820 2 1 {name=Ntrim2_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 820 0 0 {name=l17 lab=trim2}
C {lab_pin.sym} 140 790 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 140 850 0 1 {name=l19 lab=trim2_n}
N 140 820 260 820 {}
C {lab_pin.sym} 260 820 0 1 {name=l20 lab=vdd}
T {minimum, static control} 60 866 0 0 0.2 0.2 {}
C {nfet.sym} 120 1010 0 0 {name=Ntrim2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 1010 0 0 {name=l21 lab=trim2}
C {lab_pin.sym} 140 980 0 1 {name=l22 lab=trim2_n}
C {lab_pin.sym} 140 1040 0 1 {name=l23 lab=vss}
N 140 1010 260 1010 {}
C {lab_pin.sym} 260 1010 0 1 {name=l24 lab=vss}
T {minimum, static control} 60 1056 0 0 0.2 0.2 {}
C {pfet.sym} 120 1200 2 1 {name=Ntrim1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 1200 0 0 {name=l25 lab=trim1}
C {lab_pin.sym} 140 1170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 140 1230 0 1 {name=l27 lab=trim1_n}
N 140 1200 260 1200 {}
C {lab_pin.sym} 260 1200 0 1 {name=l28 lab=vdd}
T {minimum, static control} 60 1246 0 0 0.2 0.2 {}
C {nfet.sym} 120 1390 0 0 {name=Ntrim1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 1390 0 0 {name=l29 lab=trim1}
C {lab_pin.sym} 140 1360 0 1 {name=l30 lab=trim1_n}
C {lab_pin.sym} 140 1420 0 1 {name=l31 lab=vss}
N 140 1390 260 1390 {}
C {lab_pin.sym} 260 1390 0 1 {name=l32 lab=vss}
T {minimum, static control} 60 1436 0 0 0.2 0.2 {}
C {pfet.sym} 120 1580 2 1 {name=Ntrim0_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 1580 0 0 {name=l33 lab=trim0}
C {lab_pin.sym} 140 1550 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 140 1610 0 1 {name=l35 lab=trim0_n}
N 140 1580 260 1580 {}
C {lab_pin.sym} 260 1580 0 1 {name=l36 lab=vdd}
T {minimum, static control} 60 1626 0 0 0.2 0.2 {}
C {nfet.sym} 120 1770 0 0 {name=Ntrim0_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 1770 0 0 {name=l37 lab=trim0}
C {lab_pin.sym} 140 1740 0 1 {name=l38 lab=trim0_n}
C {lab_pin.sym} 140 1800 0 1 {name=l39 lab=vss}
N 140 1770 260 1770 {}
C {lab_pin.sym} 260 1770 0 1 {name=l40 lab=vss}
T {minimum, static control} 60 1816 0 0 0.2 0.2 {}
T {Leg gate switches
---------------------} 480 -50 0 0 0.35 0.35 {}
C {nfet.sym} 540 60 0 0 {name=Ngate_en_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 60 0 0 {name=l41 lab=en}
C {lab_pin.sym} 560 30 0 1 {name=l42 lab=gate_base}
C {lab_pin.sym} 560 90 0 1 {name=l43 lab=icp_ref}
N 560 60 680 60 {}
C {lab_pin.sym} 680 60 0 1 {name=l44 lab=vss}
T {minimum, carries no DC current} 480 106 0 0 0.2 0.2 {}
C {pfet.sym} 540 250 2 1 {name=Ngate_en_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 250 0 0 {name=l45 lab=en_n}
C {lab_pin.sym} 560 220 0 1 {name=l46 lab=icp_ref}
C {lab_pin.sym} 560 280 0 1 {name=l47 lab=gate_base}
N 560 250 680 250 {}
C {lab_pin.sym} 680 250 0 1 {name=l48 lab=vdd}
T {minimum, carries no DC current} 480 296 0 0 0.2 0.2 {}
C {nfet.sym} 540 440 0 0 {name=Ngate_en_o model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 440 0 0 {name=l49 lab=en_n}
C {lab_pin.sym} 560 410 0 1 {name=l50 lab=gate_base}
C {lab_pin.sym} 560 470 0 1 {name=l51 lab=vss}
N 560 440 680 440 {}
C {lab_pin.sym} 680 440 0 1 {name=l52 lab=vss}
T {minimum, holds the legs off} 480 486 0 0 0.2 0.2 {}
C {nfet.sym} 540 630 0 0 {name=Ngate8_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 630 0 0 {name=l53 lab=trim3}
C {lab_pin.sym} 560 600 0 1 {name=l54 lab=gate8}
C {lab_pin.sym} 560 660 0 1 {name=l55 lab=gate_base}
N 560 630 680 630 {}
C {lab_pin.sym} 680 630 0 1 {name=l56 lab=vss}
T {minimum, carries no DC current} 480 676 0 0 0.2 0.2 {}
C {pfet.sym} 540 820 2 1 {name=Ngate8_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 820 0 0 {name=l57 lab=trim3_n}
C {lab_pin.sym} 560 790 0 1 {name=l58 lab=gate_base}
C {lab_pin.sym} 560 850 0 1 {name=l59 lab=gate8}
N 560 820 680 820 {}
C {lab_pin.sym} 680 820 0 1 {name=l60 lab=vdd}
T {minimum, carries no DC current} 480 866 0 0 0.2 0.2 {}
C {nfet.sym} 540 1010 0 0 {name=Ngate8_o model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1010 0 0 {name=l61 lab=trim3_n}
C {lab_pin.sym} 560 980 0 1 {name=l62 lab=gate8}
C {lab_pin.sym} 560 1040 0 1 {name=l63 lab=vss}
N 560 1010 680 1010 {}
C {lab_pin.sym} 680 1010 0 1 {name=l64 lab=vss}
T {minimum, holds the leg off} 480 1056 0 0 0.2 0.2 {}
C {nfet.sym} 540 1200 0 0 {name=Ngate4_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1200 0 0 {name=l65 lab=trim2}
C {lab_pin.sym} 560 1170 0 1 {name=l66 lab=gate4}
C {lab_pin.sym} 560 1230 0 1 {name=l67 lab=gate_base}
N 560 1200 680 1200 {}
C {lab_pin.sym} 680 1200 0 1 {name=l68 lab=vss}
T {minimum, carries no DC current} 480 1246 0 0 0.2 0.2 {}
C {pfet.sym} 540 1390 2 1 {name=Ngate4_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1390 0 0 {name=l69 lab=trim2_n}
C {lab_pin.sym} 560 1360 0 1 {name=l70 lab=gate_base}
C {lab_pin.sym} 560 1420 0 1 {name=l71 lab=gate4}
N 560 1390 680 1390 {}
C {lab_pin.sym} 680 1390 0 1 {name=l72 lab=vdd}
T {minimum, carries no DC current} 480 1436 0 0 0.2 0.2 {}
C {nfet.sym} 540 1580 0 0 {name=Ngate4_o model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1580 0 0 {name=l73 lab=trim2_n}
C {lab_pin.sym} 560 1550 0 1 {name=l74 lab=gate4}
C {lab_pin.sym} 560 1610 0 1 {name=l75 lab=vss}
N 560 1580 680 1580 {}
C {lab_pin.sym} 680 1580 0 1 {name=l76 lab=vss}
T {minimum, holds the leg off} 480 1626 0 0 0.2 0.2 {}
C {nfet.sym} 540 1770 0 0 {name=Ngate2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1770 0 0 {name=l77 lab=trim1}
C {lab_pin.sym} 560 1740 0 1 {name=l78 lab=gate2}
C {lab_pin.sym} 560 1800 0 1 {name=l79 lab=gate_base}
N 560 1770 680 1770 {}
C {lab_pin.sym} 680 1770 0 1 {name=l80 lab=vss}
T {minimum, carries no DC current} 480 1816 0 0 0.2 0.2 {}
C {pfet.sym} 540 1960 2 1 {name=Ngate2_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1960 0 0 {name=l81 lab=trim1_n}
C {lab_pin.sym} 560 1930 0 1 {name=l82 lab=gate_base}
C {lab_pin.sym} 560 1990 0 1 {name=l83 lab=gate2}
N 560 1960 680 1960 {}
C {lab_pin.sym} 680 1960 0 1 {name=l84 lab=vdd}
T {minimum, carries no DC current} 480 2006 0 0 0.2 0.2 {}
C {nfet.sym} 540 2150 0 0 {name=Ngate2_o model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2150 0 0 {name=l85 lab=trim1_n}
C {lab_pin.sym} 560 2120 0 1 {name=l86 lab=gate2}
C {lab_pin.sym} 560 2180 0 1 {name=l87 lab=vss}
N 560 2150 680 2150 {}
C {lab_pin.sym} 680 2150 0 1 {name=l88 lab=vss}
T {minimum, holds the leg off} 480 2196 0 0 0.2 0.2 {}
C {nfet.sym} 540 2340 0 0 {name=Ngate1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2340 0 0 {name=l89 lab=trim0}
C {lab_pin.sym} 560 2310 0 1 {name=l90 lab=gate1}
C {lab_pin.sym} 560 2370 0 1 {name=l91 lab=gate_base}
N 560 2340 680 2340 {}
C {lab_pin.sym} 680 2340 0 1 {name=l92 lab=vss}
T {minimum, carries no DC current} 480 2386 0 0 0.2 0.2 {}
C {pfet.sym} 540 2530 2 1 {name=Ngate1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2530 0 0 {name=l93 lab=trim0_n}
C {lab_pin.sym} 560 2500 0 1 {name=l94 lab=gate_base}
C {lab_pin.sym} 560 2560 0 1 {name=l95 lab=gate1}
N 560 2530 680 2530 {}
C {lab_pin.sym} 680 2530 0 1 {name=l96 lab=vdd}
T {minimum, carries no DC current} 480 2576 0 0 0.2 0.2 {}
C {nfet.sym} 540 2720 0 0 {name=Ngate1_o model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2720 0 0 {name=l97 lab=trim0_n}
C {lab_pin.sym} 560 2690 0 1 {name=l98 lab=gate1}
C {lab_pin.sym} 560 2750 0 1 {name=l99 lab=vss}
N 560 2720 680 2720 {}
C {lab_pin.sym} 680 2720 0 1 {name=l100 lab=vss}
T {minimum, holds the leg off} 480 2766 0 0 0.2 0.2 {}
T {Reference
-------------} 900 -50 0 0 0.35 0.35 {}
C {nfet.sym} 960 60 0 0 {name=Nref_low model=nmos_lvt l=160n nfin=128}
C {lab_pin.sym} 940 60 0 0 {name=l101 lab=icp_ref}
C {lab_pin.sym} 980 30 0 1 {name=l102 lab=ref_mid}
C {lab_pin.sym} 980 90 0 1 {name=l103 lab=vss}
N 980 60 1100 60 {}
C {lab_pin.sym} 1100 60 0 1 {name=l104 lab=vss}
T {32 units of 4 fins, long L for matching} 900 106 0 0 0.2 0.2 {}
C {nfet.sym} 960 250 0 0 {name=Nref_cas model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 940 250 0 0 {name=l105 lab=icp_ref}
C {lab_pin.sym} 980 220 0 1 {name=l106 lab=icp_ref}
C {lab_pin.sym} 980 280 0 1 {name=l107 lab=ref_mid}
N 980 250 1100 250 {}
C {lab_pin.sym} 1100 250 0 1 {name=l108 lab=vss}
T {twice the lower W/L, self-cascode} 900 296 0 0 0.2 0.2 {}
T {Down current legs
---------------------} 1320 -50 0 0 0.35 0.35 {}
C {nfet.sym} 1380 60 0 0 {name=Nsink24_low model=nmos_lvt l=160n nfin=96}
C {lab_pin.sym} 1360 60 0 0 {name=l109 lab=gate_base}
C {lab_pin.sym} 1400 30 0 1 {name=l110 lab=sink_mid}
C {lab_pin.sym} 1400 90 0 1 {name=l111 lab=vss}
N 1400 60 1520 60 {}
C {lab_pin.sym} 1520 60 0 1 {name=l112 lab=vss}
T {24 units of 4 fins} 1320 106 0 0 0.2 0.2 {}
C {nfet.sym} 1380 250 0 0 {name=Nsink24_cas model=nmos_lvt l=20n nfin=192}
C {lab_pin.sym} 1360 250 0 0 {name=l113 lab=gate_base}
C {lab_pin.sym} 1400 220 0 1 {name=l114 lab=sink}
C {lab_pin.sym} 1400 280 0 1 {name=l115 lab=sink_mid}
N 1400 250 1520 250 {}
C {lab_pin.sym} 1520 250 0 1 {name=l116 lab=vss}
T {self-cascode, twice the lower W/L} 1320 296 0 0 0.2 0.2 {}
C {nfet.sym} 1380 440 0 0 {name=Nsink8_low model=nmos_lvt l=160n nfin=32}
C {lab_pin.sym} 1360 440 0 0 {name=l117 lab=gate8}
C {lab_pin.sym} 1400 410 0 1 {name=l118 lab=sink_mid}
C {lab_pin.sym} 1400 470 0 1 {name=l119 lab=vss}
N 1400 440 1520 440 {}
C {lab_pin.sym} 1520 440 0 1 {name=l120 lab=vss}
T {8 units of 4 fins} 1320 486 0 0 0.2 0.2 {}
C {nfet.sym} 1380 630 0 0 {name=Nsink8_cas model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1360 630 0 0 {name=l121 lab=gate8}
C {lab_pin.sym} 1400 600 0 1 {name=l122 lab=sink}
C {lab_pin.sym} 1400 660 0 1 {name=l123 lab=sink_mid}
N 1400 630 1520 630 {}
C {lab_pin.sym} 1520 630 0 1 {name=l124 lab=vss}
T {self-cascode, twice the lower W/L} 1320 676 0 0 0.2 0.2 {}
C {nfet.sym} 1380 820 0 0 {name=Nsink4_low model=nmos_lvt l=160n nfin=16}
C {lab_pin.sym} 1360 820 0 0 {name=l125 lab=gate4}
C {lab_pin.sym} 1400 790 0 1 {name=l126 lab=sink_mid}
C {lab_pin.sym} 1400 850 0 1 {name=l127 lab=vss}
N 1400 820 1520 820 {}
C {lab_pin.sym} 1520 820 0 1 {name=l128 lab=vss}
T {4 units of 4 fins} 1320 866 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1010 0 0 {name=Nsink4_cas model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1360 1010 0 0 {name=l129 lab=gate4}
C {lab_pin.sym} 1400 980 0 1 {name=l130 lab=sink}
C {lab_pin.sym} 1400 1040 0 1 {name=l131 lab=sink_mid}
N 1400 1010 1520 1010 {}
C {lab_pin.sym} 1520 1010 0 1 {name=l132 lab=vss}
T {self-cascode, twice the lower W/L} 1320 1056 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1200 0 0 {name=Nsink2_low model=nmos_lvt l=160n nfin=8}
C {lab_pin.sym} 1360 1200 0 0 {name=l133 lab=gate2}
C {lab_pin.sym} 1400 1170 0 1 {name=l134 lab=sink_mid}
C {lab_pin.sym} 1400 1230 0 1 {name=l135 lab=vss}
N 1400 1200 1520 1200 {}
C {lab_pin.sym} 1520 1200 0 1 {name=l136 lab=vss}
T {2 units of 4 fins} 1320 1246 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1390 0 0 {name=Nsink2_cas model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1360 1390 0 0 {name=l137 lab=gate2}
C {lab_pin.sym} 1400 1360 0 1 {name=l138 lab=sink}
C {lab_pin.sym} 1400 1420 0 1 {name=l139 lab=sink_mid}
N 1400 1390 1520 1390 {}
C {lab_pin.sym} 1520 1390 0 1 {name=l140 lab=vss}
T {self-cascode, twice the lower W/L} 1320 1436 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1580 0 0 {name=Nsink1_low model=nmos_lvt l=160n nfin=4}
C {lab_pin.sym} 1360 1580 0 0 {name=l141 lab=gate1}
C {lab_pin.sym} 1400 1550 0 1 {name=l142 lab=sink_mid}
C {lab_pin.sym} 1400 1610 0 1 {name=l143 lab=vss}
N 1400 1580 1520 1580 {}
C {lab_pin.sym} 1520 1580 0 1 {name=l144 lab=vss}
T {1 units of 4 fins} 1320 1626 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1770 0 0 {name=Nsink1_cas model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1360 1770 0 0 {name=l145 lab=gate1}
C {lab_pin.sym} 1400 1740 0 1 {name=l146 lab=sink}
C {lab_pin.sym} 1400 1800 0 1 {name=l147 lab=sink_mid}
N 1400 1770 1520 1770 {}
C {lab_pin.sym} 1520 1770 0 1 {name=l148 lab=vss}
T {self-cascode, twice the lower W/L} 1320 1816 0 0 0.2 0.2 {}
T {Feeder legs for the up current
----------------------------------} 1740 -50 0 0 0.35 0.35 {}
C {nfet.sym} 1800 60 0 0 {name=Nfeed24_low model=nmos_lvt l=160n nfin=95}
C {lab_pin.sym} 1780 60 0 0 {name=l149 lab=gate_base}
C {lab_pin.sym} 1820 30 0 1 {name=l150 lab=feed_mid}
C {lab_pin.sym} 1820 90 0 1 {name=l151 lab=vss}
N 1820 60 1940 60 {}
C {lab_pin.sym} 1940 60 0 1 {name=l152 lab=vss}
T {one fin short, see note} 1740 106 0 0 0.2 0.2 {}
C {nfet.sym} 1800 250 0 0 {name=Nfeed24_cas model=nmos_lvt l=20n nfin=190}
C {lab_pin.sym} 1780 250 0 0 {name=l153 lab=gate_base}
C {lab_pin.sym} 1820 220 0 1 {name=l154 lab=pgate}
C {lab_pin.sym} 1820 280 0 1 {name=l155 lab=feed_mid}
N 1820 250 1940 250 {}
C {lab_pin.sym} 1940 250 0 1 {name=l156 lab=vss}
T {self-cascode, twice the lower W/L} 1740 296 0 0 0.2 0.2 {}
C {nfet.sym} 1800 440 0 0 {name=Nfeed8_low model=nmos_lvt l=160n nfin=32}
C {lab_pin.sym} 1780 440 0 0 {name=l157 lab=gate8}
C {lab_pin.sym} 1820 410 0 1 {name=l158 lab=feed_mid}
C {lab_pin.sym} 1820 470 0 1 {name=l159 lab=vss}
N 1820 440 1940 440 {}
C {lab_pin.sym} 1940 440 0 1 {name=l160 lab=vss}
T {8 units of 4 fins} 1740 486 0 0 0.2 0.2 {}
C {nfet.sym} 1800 630 0 0 {name=Nfeed8_cas model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1780 630 0 0 {name=l161 lab=gate8}
C {lab_pin.sym} 1820 600 0 1 {name=l162 lab=pgate}
C {lab_pin.sym} 1820 660 0 1 {name=l163 lab=feed_mid}
N 1820 630 1940 630 {}
C {lab_pin.sym} 1940 630 0 1 {name=l164 lab=vss}
T {self-cascode, twice the lower W/L} 1740 676 0 0 0.2 0.2 {}
C {nfet.sym} 1800 820 0 0 {name=Nfeed4_low model=nmos_lvt l=160n nfin=16}
C {lab_pin.sym} 1780 820 0 0 {name=l165 lab=gate4}
C {lab_pin.sym} 1820 790 0 1 {name=l166 lab=feed_mid}
C {lab_pin.sym} 1820 850 0 1 {name=l167 lab=vss}
N 1820 820 1940 820 {}
C {lab_pin.sym} 1940 820 0 1 {name=l168 lab=vss}
T {4 units of 4 fins} 1740 866 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1010 0 0 {name=Nfeed4_cas model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1780 1010 0 0 {name=l169 lab=gate4}
C {lab_pin.sym} 1820 980 0 1 {name=l170 lab=pgate}
C {lab_pin.sym} 1820 1040 0 1 {name=l171 lab=feed_mid}
N 1820 1010 1940 1010 {}
C {lab_pin.sym} 1940 1010 0 1 {name=l172 lab=vss}
T {self-cascode, twice the lower W/L} 1740 1056 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=Nfeed2_low model=nmos_lvt l=160n nfin=8}
C {lab_pin.sym} 1780 1200 0 0 {name=l173 lab=gate2}
C {lab_pin.sym} 1820 1170 0 1 {name=l174 lab=feed_mid}
C {lab_pin.sym} 1820 1230 0 1 {name=l175 lab=vss}
N 1820 1200 1940 1200 {}
C {lab_pin.sym} 1940 1200 0 1 {name=l176 lab=vss}
T {2 units of 4 fins} 1740 1246 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1390 0 0 {name=Nfeed2_cas model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1780 1390 0 0 {name=l177 lab=gate2}
C {lab_pin.sym} 1820 1360 0 1 {name=l178 lab=pgate}
C {lab_pin.sym} 1820 1420 0 1 {name=l179 lab=feed_mid}
N 1820 1390 1940 1390 {}
C {lab_pin.sym} 1940 1390 0 1 {name=l180 lab=vss}
T {self-cascode, twice the lower W/L} 1740 1436 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1580 0 0 {name=Nfeed1_low model=nmos_lvt l=160n nfin=4}
C {lab_pin.sym} 1780 1580 0 0 {name=l181 lab=gate1}
C {lab_pin.sym} 1820 1550 0 1 {name=l182 lab=feed_mid}
C {lab_pin.sym} 1820 1610 0 1 {name=l183 lab=vss}
N 1820 1580 1940 1580 {}
C {lab_pin.sym} 1940 1580 0 1 {name=l184 lab=vss}
T {1 units of 4 fins} 1740 1626 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1770 0 0 {name=Nfeed1_cas model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1780 1770 0 0 {name=l185 lab=gate1}
C {lab_pin.sym} 1820 1740 0 1 {name=l186 lab=pgate}
C {lab_pin.sym} 1820 1800 0 1 {name=l187 lab=feed_mid}
N 1820 1770 1940 1770 {}
C {lab_pin.sym} 1940 1770 0 1 {name=l188 lab=vss}
T {self-cascode, twice the lower W/L} 1740 1816 0 0 0.2 0.2 {}
T {Up current
--------------} 2160 -50 0 0 0.35 0.35 {}
C {pfet.sym} 2220 60 2 1 {name=Npref_low model=pmos_lvt l=160n nfin=128}
C {lab_pin.sym} 2200 60 0 0 {name=l189 lab=pgate}
C {lab_pin.sym} 2240 30 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2240 90 0 1 {name=l191 lab=pref_mid}
N 2240 60 2360 60 {}
C {lab_pin.sym} 2360 60 0 1 {name=l192 lab=vdd}
T {low density, headroom at 0.665 V} 2160 106 0 0 0.2 0.2 {}
C {pfet.sym} 2220 250 2 1 {name=Npref_cas model=pmos_lvt l=20n nfin=272}
C {lab_pin.sym} 2200 250 0 0 {name=l193 lab=pgate}
C {lab_pin.sym} 2240 220 0 1 {name=l194 lab=pref_mid}
C {lab_pin.sym} 2240 280 0 1 {name=l195 lab=pgate}
N 2240 250 2360 250 {}
C {lab_pin.sym} 2360 250 0 1 {name=l196 lab=vdd}
T {self-cascode at twice the lower W/L plus 16 fins, centres up on down} 2160 296 0 0 0.2 0.2 {}
C {pfet.sym} 2220 440 2 1 {name=Nsrc_low model=pmos_lvt l=160n nfin=128}
C {lab_pin.sym} 2200 440 0 0 {name=l197 lab=pgate}
C {lab_pin.sym} 2240 410 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 2240 470 0 1 {name=l199 lab=source_mid}
N 2240 440 2360 440 {}
C {lab_pin.sym} 2360 440 0 1 {name=l200 lab=vdd}
T {copy of the reference, 1:1} 2160 486 0 0 0.2 0.2 {}
C {pfet.sym} 2220 630 2 1 {name=Nsrc_cas model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 2200 630 0 0 {name=l201 lab=pgate}
C {lab_pin.sym} 2240 600 0 1 {name=l202 lab=source_mid}
C {lab_pin.sym} 2240 660 0 1 {name=l203 lab=source}
N 2240 630 2360 630 {}
C {lab_pin.sym} 2360 630 0 1 {name=l204 lab=vdd}
T {copy of the reference, 1:1} 2160 676 0 0 0.2 0.2 {}
T {Steering switches and dummies
---------------------------------} 2580 -50 0 0 0.35 0.35 {}
C {pfet.sym} 2640 60 2 1 {name=Nsw_up model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2620 60 0 0 {name=l205 lab=upb}
C {lab_pin.sym} 2660 30 0 1 {name=l206 lab=source}
C {lab_pin.sym} 2660 90 0 1 {name=l207 lab=vctrl}
N 2660 60 2780 60 {}
C {lab_pin.sym} 2780 60 0 1 {name=l208 lab=vdd}
T {24 fins, small drop at the top of the window} 2580 106 0 0 0.2 0.2 {}
C {pfet.sym} 2640 250 2 1 {name=Nsw_up_d model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2620 250 0 0 {name=l209 lab=up}
C {lab_pin.sym} 2660 220 0 1 {name=l210 lab=source}
C {lab_pin.sym} 2660 280 0 1 {name=l211 lab=dump}
N 2660 250 2780 250 {}
C {lab_pin.sym} 2780 250 0 1 {name=l212 lab=vdd}
T {equal to the vctrl switch} 2580 296 0 0 0.2 0.2 {}
C {nfet.sym} 2640 440 0 0 {name=Nsw_dn model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 440 0 0 {name=l213 lab=dn}
C {lab_pin.sym} 2660 410 0 1 {name=l214 lab=vctrl}
C {lab_pin.sym} 2660 470 0 1 {name=l215 lab=sink}
N 2660 440 2780 440 {}
C {lab_pin.sym} 2780 440 0 1 {name=l216 lab=vss}
T {16 fins, small drop at the bottom of the window} 2580 486 0 0 0.2 0.2 {}
C {nfet.sym} 2640 630 0 0 {name=Nsw_dn_d model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 630 0 0 {name=l217 lab=dnb}
C {lab_pin.sym} 2660 600 0 1 {name=l218 lab=dump}
C {lab_pin.sym} 2660 660 0 1 {name=l219 lab=sink}
N 2660 630 2780 630 {}
C {lab_pin.sym} 2780 630 0 1 {name=l220 lab=vss}
T {equal to the vctrl switch} 2580 676 0 0 0.2 0.2 {}
C {nfet.sym} 2640 820 0 0 {name=Ndummy_up model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 820 0 0 {name=l221 lab=up}
C {lab_pin.sym} 2660 790 0 1 {name=l222 lab=dump}
C {lab_pin.sym} 2660 850 0 1 {name=l223 lab=dump}
N 2660 820 2780 820 {}
C {lab_pin.sym} 2780 820 0 1 {name=l224 lab=vss}
T {loads up like an NMOS switch} 2580 866 0 0 0.2 0.2 {}
C {nfet.sym} 2640 1010 0 0 {name=Ndummy_upb model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 1010 0 0 {name=l225 lab=upb}
C {lab_pin.sym} 2660 980 0 1 {name=l226 lab=dump}
C {lab_pin.sym} 2660 1040 0 1 {name=l227 lab=dump}
N 2660 1010 2780 1010 {}
C {lab_pin.sym} 2780 1010 0 1 {name=l228 lab=vss}
T {loads upb like an NMOS switch} 2580 1056 0 0 0.2 0.2 {}
C {pfet.sym} 2640 1200 2 1 {name=Ndummy_dn model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2620 1200 0 0 {name=l229 lab=dn}
C {lab_pin.sym} 2660 1170 0 1 {name=l230 lab=dump}
C {lab_pin.sym} 2660 1230 0 1 {name=l231 lab=dump}
N 2660 1200 2780 1200 {}
C {lab_pin.sym} 2780 1200 0 1 {name=l232 lab=vdd}
T {loads dn like a PMOS switch} 2580 1246 0 0 0.2 0.2 {}
C {pfet.sym} 2640 1390 2 1 {name=Ndummy_dnb model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2620 1390 0 0 {name=l233 lab=dnb}
C {lab_pin.sym} 2660 1360 0 1 {name=l234 lab=dump}
C {lab_pin.sym} 2660 1420 0 1 {name=l235 lab=dump}
N 2660 1390 2780 1390 {}
C {lab_pin.sym} 2780 1390 0 1 {name=l236 lab=vdd}
T {loads dnb like a PMOS switch} 2580 1436 0 0 0.2 0.2 {}
T {Replica amplifier
---------------------} 3000 -50 0 0 0.35 0.35 {}
C {nfet.sym} 3060 60 0 0 {name=Namp_ntail model=nmos_lvt l=160n nfin=256}
C {lab_pin.sym} 3040 60 0 0 {name=l237 lab=icp_ref}
C {lab_pin.sym} 3080 30 0 1 {name=l238 lab=ntail}
C {lab_pin.sym} 3080 90 0 1 {name=l239 lab=vss}
N 3080 60 3200 60 {}
C {lab_pin.sym} 3200 60 0 1 {name=l240 lab=vss}
T {about 2 Icp, holds dump under a full current} 3000 106 0 0 0.2 0.2 {}
C {nfet.sym} 3060 250 0 0 {name=Namp_nin model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 3040 250 0 0 {name=l241 lab=vctrl}
C {lab_pin.sym} 3080 220 0 1 {name=l242 lab=nmirror}
C {lab_pin.sym} 3080 280 0 1 {name=l243 lab=ntail}
N 3080 250 3200 250 {}
C {lab_pin.sym} 3200 250 0 1 {name=l244 lab=vss}
T {wide, low gate voltage for headroom} 3000 296 0 0 0.2 0.2 {}
C {nfet.sym} 3060 440 0 0 {name=Namp_nfb model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 3040 440 0 0 {name=l245 lab=dump}
C {lab_pin.sym} 3080 410 0 1 {name=l246 lab=dump}
C {lab_pin.sym} 3080 470 0 1 {name=l247 lab=ntail}
N 3080 440 3200 440 {}
C {lab_pin.sym} 3200 440 0 1 {name=l248 lab=vss}
T {matches the input device} 3000 486 0 0 0.2 0.2 {}
C {pfet.sym} 3060 630 2 1 {name=Namp_nload model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3040 630 0 0 {name=l249 lab=nmirror}
C {lab_pin.sym} 3080 600 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 3080 660 0 1 {name=l251 lab=nmirror}
N 3080 630 3200 630 {}
C {lab_pin.sym} 3200 630 0 1 {name=l252 lab=vdd}
T {mirror load} 3000 676 0 0 0.2 0.2 {}
C {pfet.sym} 3060 820 2 1 {name=Namp_nout model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3040 820 0 0 {name=l253 lab=nmirror}
C {lab_pin.sym} 3080 790 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 3080 850 0 1 {name=l255 lab=dump}
N 3080 820 3200 820 {}
C {lab_pin.sym} 3200 820 0 1 {name=l256 lab=vdd}
T {mirror load} 3000 866 0 0 0.2 0.2 {}
C {nfet.sym} 3060 1010 0 0 {name=Namp_bias model=nmos_lvt l=160n nfin=32}
C {lab_pin.sym} 3040 1010 0 0 {name=l257 lab=icp_ref}
C {lab_pin.sym} 3080 980 0 1 {name=l258 lab=pbias}
C {lab_pin.sym} 3080 1040 0 1 {name=l259 lab=vss}
N 3080 1010 3200 1010 {}
C {lab_pin.sym} 3200 1010 0 1 {name=l260 lab=vss}
T {a quarter of Iref} 3000 1056 0 0 0.2 0.2 {}
C {pfet.sym} 3060 1200 2 1 {name=Namp_pdiode model=pmos_lvt l=160n nfin=32}
C {lab_pin.sym} 3040 1200 0 0 {name=l261 lab=pbias}
C {lab_pin.sym} 3080 1170 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 3080 1230 0 1 {name=l263 lab=pbias}
N 3080 1200 3200 1200 {}
C {lab_pin.sym} 3200 1200 0 1 {name=l264 lab=vdd}
T {diode for the PMOS tail} 3000 1246 0 0 0.2 0.2 {}
C {pfet.sym} 3060 1390 2 1 {name=Namp_ptail model=pmos_lvt l=160n nfin=256}
C {lab_pin.sym} 3040 1390 0 0 {name=l265 lab=pbias}
C {lab_pin.sym} 3080 1360 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 3080 1420 0 1 {name=l267 lab=ptail}
N 3080 1390 3200 1390 {}
C {lab_pin.sym} 3200 1390 0 1 {name=l268 lab=vdd}
T {eight times the diode} 3000 1436 0 0 0.2 0.2 {}
C {pfet.sym} 3060 1580 2 1 {name=Namp_pin model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 3040 1580 0 0 {name=l269 lab=vctrl}
C {lab_pin.sym} 3080 1550 0 1 {name=l270 lab=ptail}
C {lab_pin.sym} 3080 1610 0 1 {name=l271 lab=pmirror}
N 3080 1580 3200 1580 {}
C {lab_pin.sym} 3200 1580 0 1 {name=l272 lab=vdd}
T {wide, low gate voltage for headroom} 3000 1626 0 0 0.2 0.2 {}
C {pfet.sym} 3060 1770 2 1 {name=Namp_pfb model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 3040 1770 0 0 {name=l273 lab=dump}
C {lab_pin.sym} 3080 1740 0 1 {name=l274 lab=ptail}
C {lab_pin.sym} 3080 1800 0 1 {name=l275 lab=dump}
N 3080 1770 3200 1770 {}
C {lab_pin.sym} 3200 1770 0 1 {name=l276 lab=vdd}
T {matches the input device} 3000 1816 0 0 0.2 0.2 {}
C {nfet.sym} 3060 1960 0 0 {name=Namp_pload model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3040 1960 0 0 {name=l277 lab=pmirror}
C {lab_pin.sym} 3080 1930 0 1 {name=l278 lab=pmirror}
C {lab_pin.sym} 3080 1990 0 1 {name=l279 lab=vss}
N 3080 1960 3200 1960 {}
C {lab_pin.sym} 3200 1960 0 1 {name=l280 lab=vss}
T {mirror load} 3000 2006 0 0 0.2 0.2 {}
C {nfet.sym} 3060 2150 0 0 {name=Namp_pout model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3040 2150 0 0 {name=l281 lab=pmirror}
C {lab_pin.sym} 3080 2120 0 1 {name=l282 lab=dump}
C {lab_pin.sym} 3080 2180 0 1 {name=l283 lab=vss}
N 3080 2150 3200 2150 {}
C {lab_pin.sym} 3200 2150 0 1 {name=l284 lab=vss}
T {mirror load} 3000 2196 0 0 0.2 0.2 {}
C {capacitor.sym} 3480 90 0 0 {name=Cdump value=\{100f*cfactor\}}
C {lab_pin.sym} 3480 60 0 1 {name=l285 lab=dump}
C {lab_pin.sym} 3480 120 0 1 {name=l286 lab=vss}
T {holds dump between amplifier corrections} 3420 136 0 0 0.2 0.2 {}
T {Icp = I(icp_ref)*(24+trim)/32. A unit is 4 fins at l=160n under 8 fins at l=20n.
The upper device of each self-cascode is twice as wide as the lower one at an
eighth of its length. It holds the lower device at a fixed drain voltage, so
each leg copies the reference closely over the whole control window.

The feeder base leg is one fin short. Its drain and the PMOS reference sit
higher than the pump outputs, and the missing fin cancels the excess of the up
current over the down current that this would cause.

The dummies give up, upb, dn and dnb the same gate load, so the four detector
outputs switch together at every corner.

The replica amplifier is an NMOS-input and a PMOS-input stage in parallel,
because neither pair alone covers the control window at 0.665 V.} 120 3050 0 0 0.25 0.25 {}
T {Wire loads
--------------} 60 3690 0 0 0.35 0.35 {}
C {capacitor.sym} 120 3800 0 0 {name=Cw_en_n value=\{cwire\}}
C {lab_pin.sym} 120 3770 0 1 {name=l287 lab=en_n}
C {lab_pin.sym} 120 3830 0 1 {name=l288 lab=vss}
C {capacitor.sym} 320 3800 0 0 {name=Cw_trim3_n value=\{cwire\}}
C {lab_pin.sym} 320 3770 0 1 {name=l289 lab=trim3_n}
C {lab_pin.sym} 320 3830 0 1 {name=l290 lab=vss}
C {capacitor.sym} 520 3800 0 0 {name=Cw_trim2_n value=\{cwire\}}
C {lab_pin.sym} 520 3770 0 1 {name=l291 lab=trim2_n}
C {lab_pin.sym} 520 3830 0 1 {name=l292 lab=vss}
C {capacitor.sym} 720 3800 0 0 {name=Cw_trim1_n value=\{cwire\}}
C {lab_pin.sym} 720 3770 0 1 {name=l293 lab=trim1_n}
C {lab_pin.sym} 720 3830 0 1 {name=l294 lab=vss}
C {capacitor.sym} 920 3800 0 0 {name=Cw_trim0_n value=\{cwire\}}
C {lab_pin.sym} 920 3770 0 1 {name=l295 lab=trim0_n}
C {lab_pin.sym} 920 3830 0 1 {name=l296 lab=vss}
C {capacitor.sym} 1120 3800 0 0 {name=Cw_gate_base value=\{cwire\}}
C {lab_pin.sym} 1120 3770 0 1 {name=l297 lab=gate_base}
C {lab_pin.sym} 1120 3830 0 1 {name=l298 lab=vss}
C {capacitor.sym} 120 3950 0 0 {name=Cw_gate8 value=\{cwire\}}
C {lab_pin.sym} 120 3920 0 1 {name=l299 lab=gate8}
C {lab_pin.sym} 120 3980 0 1 {name=l300 lab=vss}
C {capacitor.sym} 320 3950 0 0 {name=Cw_gate4 value=\{cwire\}}
C {lab_pin.sym} 320 3920 0 1 {name=l301 lab=gate4}
C {lab_pin.sym} 320 3980 0 1 {name=l302 lab=vss}
C {capacitor.sym} 520 3950 0 0 {name=Cw_gate2 value=\{cwire\}}
C {lab_pin.sym} 520 3920 0 1 {name=l303 lab=gate2}
C {lab_pin.sym} 520 3980 0 1 {name=l304 lab=vss}
C {capacitor.sym} 720 3950 0 0 {name=Cw_gate1 value=\{cwire\}}
C {lab_pin.sym} 720 3920 0 1 {name=l305 lab=gate1}
C {lab_pin.sym} 720 3980 0 1 {name=l306 lab=vss}
C {capacitor.sym} 920 3950 0 0 {name=Cw_ref_mid value=\{cwire\}}
C {lab_pin.sym} 920 3920 0 1 {name=l307 lab=ref_mid}
C {lab_pin.sym} 920 3980 0 1 {name=l308 lab=vss}
C {capacitor.sym} 1120 3950 0 0 {name=Cw_sink_mid value=\{cwire\}}
C {lab_pin.sym} 1120 3920 0 1 {name=l309 lab=sink_mid}
C {lab_pin.sym} 1120 3980 0 1 {name=l310 lab=vss}
C {capacitor.sym} 120 4100 0 0 {name=Cw_sink value=\{cwire\}}
C {lab_pin.sym} 120 4070 0 1 {name=l311 lab=sink}
C {lab_pin.sym} 120 4130 0 1 {name=l312 lab=vss}
C {capacitor.sym} 320 4100 0 0 {name=Cw_feed_mid value=\{cwire\}}
C {lab_pin.sym} 320 4070 0 1 {name=l313 lab=feed_mid}
C {lab_pin.sym} 320 4130 0 1 {name=l314 lab=vss}
C {capacitor.sym} 520 4100 0 0 {name=Cw_pgate value=\{cwire\}}
C {lab_pin.sym} 520 4070 0 1 {name=l315 lab=pgate}
C {lab_pin.sym} 520 4130 0 1 {name=l316 lab=vss}
C {capacitor.sym} 720 4100 0 0 {name=Cw_pref_mid value=\{cwire\}}
C {lab_pin.sym} 720 4070 0 1 {name=l317 lab=pref_mid}
C {lab_pin.sym} 720 4130 0 1 {name=l318 lab=vss}
C {capacitor.sym} 920 4100 0 0 {name=Cw_source_mid value=\{cwire\}}
C {lab_pin.sym} 920 4070 0 1 {name=l319 lab=source_mid}
C {lab_pin.sym} 920 4130 0 1 {name=l320 lab=vss}
C {capacitor.sym} 1120 4100 0 0 {name=Cw_source value=\{cwire\}}
C {lab_pin.sym} 1120 4070 0 1 {name=l321 lab=source}
C {lab_pin.sym} 1120 4130 0 1 {name=l322 lab=vss}
C {capacitor.sym} 120 4250 0 0 {name=Cw_dump value=\{cwire\}}
C {lab_pin.sym} 120 4220 0 1 {name=l323 lab=dump}
C {lab_pin.sym} 120 4280 0 1 {name=l324 lab=vss}
C {capacitor.sym} 320 4250 0 0 {name=Cw_ntail value=\{cwire\}}
C {lab_pin.sym} 320 4220 0 1 {name=l325 lab=ntail}
C {lab_pin.sym} 320 4280 0 1 {name=l326 lab=vss}
C {capacitor.sym} 520 4250 0 0 {name=Cw_nmirror value=\{cwire\}}
C {lab_pin.sym} 520 4220 0 1 {name=l327 lab=nmirror}
C {lab_pin.sym} 520 4280 0 1 {name=l328 lab=vss}
C {capacitor.sym} 720 4250 0 0 {name=Cw_pbias value=\{cwire\}}
C {lab_pin.sym} 720 4220 0 1 {name=l329 lab=pbias}
C {lab_pin.sym} 720 4280 0 1 {name=l330 lab=vss}
C {capacitor.sym} 920 4250 0 0 {name=Cw_ptail value=\{cwire\}}
C {lab_pin.sym} 920 4220 0 1 {name=l331 lab=ptail}
C {lab_pin.sym} 920 4280 0 1 {name=l332 lab=vss}
C {capacitor.sym} 1120 4250 0 0 {name=Cw_pmirror value=\{cwire\}}
C {lab_pin.sym} 1120 4220 0 1 {name=l333 lab=pmirror}
C {lab_pin.sym} 1120 4280 0 1 {name=l334 lab=vss}
T {one \{cwire\} on every local net} 60 4310 0 0 0.2 0.2 {}
