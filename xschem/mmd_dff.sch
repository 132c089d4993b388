v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
mmd_dff.sch               static flop for the modulus register
============================================================} -40 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -140 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
T {clock and master} 240 -90 0 0 0.3 0.3 {}
L 4 240 -66 540 -66 {}
C {pfet.sym} 300 0 0 0 {name=Nclkbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vdd}
N 320 0 430 0 {lab=vdd}
C {lab_pin.sym} 430 0 0 1 {name=l4 lab=vdd}
T {one fin: the register runs at the output rate} 240 44 0 0 0.2 0.2 {}
C {nfet.sym} 300 170 0 0 {name=Nclkbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 320 140 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 320 200 0 1 {name=l7 lab=vss}
N 320 170 430 170 {lab=vss}
C {lab_pin.sym} 430 170 0 1 {name=l8 lab=vss}
T {one fin: the register runs at the output rate} 240 214 0 0 0.2 0.2 {}
C {nfet.sym} 300 340 0 0 {name=Nmin_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 340 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 320 310 0 1 {name=l10 lab=d}
C {lab_pin.sym} 320 370 0 1 {name=l11 lab=mstore}
N 320 340 430 340 {lab=vss}
C {lab_pin.sym} 430 340 0 1 {name=l12 lab=vss}
T {master opens while clk is low} 240 384 0 0 0.2 0.2 {}
C {pfet.sym} 300 510 0 0 {name=Nmin_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 510 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 320 480 0 1 {name=l14 lab=d}
C {lab_pin.sym} 320 540 0 1 {name=l15 lab=mstore}
N 320 510 430 510 {lab=vdd}
C {lab_pin.sym} 430 510 0 1 {name=l16 lab=vdd}
T {one fin: the register runs at the output rate} 240 554 0 0 0.2 0.2 {}
C {pfet.sym} 300 680 0 0 {name=Nmp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 680 0 0 {name=l17 lab=mstore}
C {lab_pin.sym} 320 650 0 1 {name=l18 lab=mout}
C {lab_pin.sym} 320 710 0 1 {name=l19 lab=vdd}
N 320 680 430 680 {lab=vdd}
C {lab_pin.sym} 430 680 0 1 {name=l20 lab=vdd}
T {one fin: the register runs at the output rate} 240 724 0 0 0.2 0.2 {}
C {nfet.sym} 300 850 0 0 {name=Nmn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 850 0 0 {name=l21 lab=mstore}
C {lab_pin.sym} 320 820 0 1 {name=l22 lab=mout}
C {lab_pin.sym} 320 880 0 1 {name=l23 lab=vss}
N 320 850 430 850 {lab=vss}
C {lab_pin.sym} 430 850 0 1 {name=l24 lab=vss}
T {one fin: the register runs at the output rate} 240 894 0 0 0.2 0.2 {}
C {pfet.sym} 760 0 0 0 {name=Nmfbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 0 0 0 {name=l25 lab=mout}
C {lab_pin.sym} 780 -30 0 1 {name=l26 lab=mfb}
C {lab_pin.sym} 780 30 0 1 {name=l27 lab=vdd}
N 780 0 890 0 {lab=vdd}
C {lab_pin.sym} 890 0 0 1 {name=l28 lab=vdd}
T {one fin: the register runs at the output rate} 700 44 0 0 0.2 0.2 {}
C {nfet.sym} 760 170 0 0 {name=Nmfbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 170 0 0 {name=l29 lab=mout}
C {lab_pin.sym} 780 140 0 1 {name=l30 lab=mfb}
C {lab_pin.sym} 780 200 0 1 {name=l31 lab=vss}
N 780 170 890 170 {lab=vss}
C {lab_pin.sym} 890 170 0 1 {name=l32 lab=vss}
T {one fin: the register runs at the output rate} 700 214 0 0 0.2 0.2 {}
C {nfet.sym} 760 340 0 0 {name=Nmhold_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 340 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 780 310 0 1 {name=l34 lab=mfb}
C {lab_pin.sym} 780 370 0 1 {name=l35 lab=mstore}
N 780 340 890 340 {lab=vss}
C {lab_pin.sym} 890 340 0 1 {name=l36 lab=vss}
T {feedback closes while clk is high} 700 384 0 0 0.2 0.2 {}
C {pfet.sym} 760 510 0 0 {name=Nmhold_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 510 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 780 480 0 1 {name=l38 lab=mfb}
C {lab_pin.sym} 780 540 0 1 {name=l39 lab=mstore}
N 780 510 890 510 {lab=vdd}
C {lab_pin.sym} 890 510 0 1 {name=l40 lab=vdd}
T {one fin: the register runs at the output rate} 700 554 0 0 0.2 0.2 {}
T {slave} 1160 -90 0 0 0.3 0.3 {}
L 4 1160 -66 1460 -66 {}
C {nfet.sym} 1220 0 0 0 {name=Nsin_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1200 0 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1240 -30 0 1 {name=l42 lab=mout}
C {lab_pin.sym} 1240 30 0 1 {name=l43 lab=sstore}
N 1240 0 1350 0 {lab=vss}
C {lab_pin.sym} 1350 0 0 1 {name=l44 lab=vss}
T {slave opens while clk is high} 1160 44 0 0 0.2 0.2 {}
C {pfet.sym} 1220 170 0 0 {name=Nsin_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1200 170 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 1240 140 0 1 {name=l46 lab=mout}
C {lab_pin.sym} 1240 200 0 1 {name=l47 lab=sstore}
N 1240 170 1350 170 {lab=vdd}
C {lab_pin.sym} 1350 170 0 1 {name=l48 lab=vdd}
T {one fin: the register runs at the output rate} 1160 214 0 0 0.2 0.2 {}
C {pfet.sym} 1220 340 0 0 {name=Nqp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1200 340 0 0 {name=l49 lab=sstore}
C {lab_pin.sym} 1240 310 0 1 {name=l50 lab=q}
C {lab_pin.sym} 1240 370 0 1 {name=l51 lab=vdd}
N 1240 340 1350 340 {lab=vdd}
C {lab_pin.sym} 1350 340 0 1 {name=l52 lab=vdd}
T {one fin: the register runs at the output rate} 1160 384 0 0 0.2 0.2 {}
C {nfet.sym} 1220 510 0 0 {name=Nqn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1200 510 0 0 {name=l53 lab=sstore}
C {lab_pin.sym} 1240 480 0 1 {name=l54 lab=q}
C {lab_pin.sym} 1240 540 0 1 {name=l55 lab=vss}
N 1240 510 1350 510 {lab=vss}
C {lab_pin.sym} 1350 510 0 1 {name=l56 lab=vss}
T {one fin: the register runs at the output rate} 1160 554 0 0 0.2 0.2 {}
C {pfet.sym} 1220 680 0 0 {name=Nsfbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1200 680 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1240 650 0 1 {name=l58 lab=sfb}
C {lab_pin.sym} 1240 710 0 1 {name=l59 lab=vdd}
N 1240 680 1350 680 {lab=vdd}
C {lab_pin.sym} 1350 680 0 1 {name=l60 lab=vdd}
T {one fin: the register runs at the output rate} 1160 724 0 0 0.2 0.2 {}
C {nfet.sym} 1220 850 0 0 {name=Nsfbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1200 850 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1240 820 0 1 {name=l62 lab=sfb}
C {lab_pin.sym} 1240 880 0 1 {name=l63 lab=vss}
N 1240 850 1350 850 {lab=vss}
C {lab_pin.sym} 1350 850 0 1 {name=l64 lab=vss}
T {one fin: the register runs at the output rate} 1160 894 0 0 0.2 0.2 {}
C {nfet.sym} 1680 0 0 0 {name=Nshold_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 0 0 0 {name=l65 lab=clkb}
C {lab_pin.sym} 1700 -30 0 1 {name=l66 lab=sfb}
C {lab_pin.sym} 1700 30 0 1 {name=l67 lab=sstore}
N 1700 0 1810 0 {lab=vss}
C {lab_pin.sym} 1810 0 0 1 {name=l68 lab=vss}
T {feedback closes while clk is low} 1620 44 0 0 0.2 0.2 {}
C {pfet.sym} 1680 170 0 0 {name=Nshold_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 170 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1700 140 0 1 {name=l70 lab=sfb}
C {lab_pin.sym} 1700 200 0 1 {name=l71 lab=sstore}
N 1700 170 1810 170 {lab=vdd}
C {lab_pin.sym} 1810 170 0 1 {name=l72 lab=vdd}
T {one fin: the register runs at the output rate} 1620 214 0 0 0.2 0.2 {}
T {wire loads} 240 1110 0 0 0.3 0.3 {}
L 4 240 1134 540 1134 {}
T {one cwire per local net stands in for the wiring} 560 1116 0 0 0.2 0.2 {}
C {capacitor.sym} 300 1200 0 0 {name=Cw_clkb value=\{cwire\}}
C {lab_pin.sym} 300 1170 0 1 {name=l73 lab=clkb}
C {lab_pin.sym} 300 1230 0 1 {name=l74 lab=vss}
C {capacitor.sym} 460 1200 0 0 {name=Cw_mstore value=\{cwire\}}
C {lab_pin.sym} 460 1170 0 1 {name=l75 lab=mstore}
C {lab_pin.sym} 460 1230 0 1 {name=l76 lab=vss}
C {capacitor.sym} 620 1200 0 0 {name=Cw_mout value=\{cwire\}}
C {lab_pin.sym} 620 1170 0 1 {name=l77 lab=mout}
C {lab_pin.sym} 620 1230 0 1 {name=l78 lab=vss}
C {capacitor.sym} 780 1200 0 0 {name=Cw_mfb value=\{cwire\}}
C {lab_pin.sym} 780 1170 0 1 {name=l79 lab=mfb}
C {lab_pin.sym} 780 1230 0 1 {name=l80 lab=vss}
C {capacitor.sym} 940 1200 0 0 {name=Cw_sstore value=\{cwire\}}
C {lab_pin.sym} 940 1170 0 1 {name=l81 lab=sstore}
C {lab_pin.sym} 940 1230 0 1 {name=l82 lab=vss}
C {capacitor.sym} 1100 1200 0 0 {name=Cw_q value=\{cwire\}}
C {lab_pin.sym} 1100 1170 0 1 {name=l83 lab=q}
C {lab_pin.sym} 1100 1230 0 1 {name=l84 lab=vss}
C {capacitor.sym} 1260 1200 0 0 {name=Cw_sfb value=\{cwire\}}
C {lab_pin.sym} 1260 1170 0 1 {name=l85 lab=sfb}
C {lab_pin.sym} 1260 1230 0 1 {name=l86 lab=vss}
