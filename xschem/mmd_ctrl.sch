v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
mmd_ctrl.sch              swallow gate, range extension, output drivers
============================================================} -40 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=modout2}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=p0reg}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=modout5}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=extreg}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=fout3}
C {ipin.sym} -300 -50 0 0 {name=p13 lab=rst}
C {opin.sym} -300 -20 0 0 {name=p14 lab=rstd}
C {opin.sym} -300 10 0 0 {name=p6 lab=swallow}
C {opin.sym} -300 40 0 0 {name=p7 lab=swallowb}
C {opin.sym} -300 70 0 0 {name=p8 lab=modin4}
C {opin.sym} -300 100 0 0 {name=p9 lab=out}
C {opin.sym} -300 130 0 0 {name=p10 lab=cnt8}
C {iopin.sym} -300 160 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 190 0 0 {name=p12 lab=vss}
T {swallow gate for the CML cell} 240 -90 0 0 0.3 0.3 {}
L 4 240 -66 540 -66 {}
C {pfet.sym} 300 0 0 0 {name=Nswbp0 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=modout2}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=swallowb}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=sw_up}
N 320 0 430 0 {lab=vdd}
C {lab_pin.sym} 430 0 0 1 {name=l4 lab=vdd}
T {four fins: in series with rst, the gate sits in the first-cell loop} 240 44 0 0 0.2 0.2 {}
C {pfet.sym} 300 170 0 0 {name=Nswbp1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=p0reg}
C {lab_pin.sym} 320 140 0 1 {name=l6 lab=swallowb}
C {lab_pin.sym} 320 200 0 1 {name=l7 lab=vdd}
N 320 170 430 170 {lab=vdd}
C {lab_pin.sym} 430 170 0 1 {name=l8 lab=vdd}
T {two fins} 240 214 0 0 0.2 0.2 {}
C {nfet.sym} 300 340 0 0 {name=Nswbn0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 340 0 0 {name=l9 lab=modout2}
C {lab_pin.sym} 320 310 0 1 {name=l10 lab=swallowb}
C {lab_pin.sym} 320 370 0 1 {name=l11 lab=sw_stack}
N 320 340 430 340 {lab=vss}
C {lab_pin.sym} 430 340 0 1 {name=l12 lab=vss}
T {two fins in the NAND stack} 240 384 0 0 0.2 0.2 {}
C {nfet.sym} 300 510 0 0 {name=Nswbn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 510 0 0 {name=l13 lab=p0reg}
C {lab_pin.sym} 320 480 0 1 {name=l14 lab=sw_stack}
C {lab_pin.sym} 320 540 0 1 {name=l15 lab=vss}
N 320 510 430 510 {lab=vss}
C {lab_pin.sym} 430 510 0 1 {name=l16 lab=vss}
T {two fins} 240 554 0 0 0.2 0.2 {}
C {pfet.sym} 300 680 0 0 {name=Nswp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 680 0 0 {name=l17 lab=swallowb}
C {lab_pin.sym} 320 650 0 1 {name=l18 lab=swallow}
C {lab_pin.sym} 320 710 0 1 {name=l19 lab=vdd}
N 320 680 430 680 {lab=vdd}
C {lab_pin.sym} 430 680 0 1 {name=l20 lab=vdd}
T {two fins drive the CML switch} 240 724 0 0 0.2 0.2 {}
C {nfet.sym} 300 850 0 0 {name=Nswn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 850 0 0 {name=l21 lab=swallowb}
C {lab_pin.sym} 320 820 0 1 {name=l22 lab=swallow}
C {lab_pin.sym} 320 880 0 1 {name=l23 lab=vss}
N 320 850 430 850 {lab=vss}
C {lab_pin.sym} 430 850 0 1 {name=l24 lab=vss}
T {two fins} 240 894 0 0 0.2 0.2 {}
T {range extension} 700 -90 0 0 0.3 0.3 {}
L 4 700 -66 1000 -66 {}
C {pfet.sym} 760 0 0 0 {name=Nm5bp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 0 0 0 {name=l25 lab=modout5}
C {lab_pin.sym} 780 -30 0 1 {name=l26 lab=modout5b}
C {lab_pin.sym} 780 30 0 1 {name=l27 lab=vdd}
N 780 0 890 0 {lab=vdd}
C {lab_pin.sym} 890 0 0 1 {name=l28 lab=vdd}
T {one fin: slow path} 700 44 0 0 0.2 0.2 {}
C {nfet.sym} 760 170 0 0 {name=Nm5bn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 170 0 0 {name=l29 lab=modout5}
C {lab_pin.sym} 780 140 0 1 {name=l30 lab=modout5b}
C {lab_pin.sym} 780 200 0 1 {name=l31 lab=vss}
N 780 170 890 170 {lab=vss}
C {lab_pin.sym} 890 170 0 1 {name=l32 lab=vss}
T {one fin} 700 214 0 0 0.2 0.2 {}
C {pfet.sym} 760 340 0 0 {name=Nmi4p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 340 0 0 {name=l33 lab=modout5b}
C {lab_pin.sym} 780 310 0 1 {name=l34 lab=modin4}
C {lab_pin.sym} 780 370 0 1 {name=l35 lab=vdd}
N 780 340 890 340 {lab=vdd}
C {lab_pin.sym} 890 340 0 1 {name=l36 lab=vdd}
T {one fin: modin4 = modout5 or not ext} 700 384 0 0 0.2 0.2 {}
C {pfet.sym} 760 510 0 0 {name=Nmi4p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 510 0 0 {name=l37 lab=extreg}
C {lab_pin.sym} 780 480 0 1 {name=l38 lab=modin4}
C {lab_pin.sym} 780 540 0 1 {name=l39 lab=vdd}
N 780 510 890 510 {lab=vdd}
C {lab_pin.sym} 890 510 0 1 {name=l40 lab=vdd}
T {one fin} 700 554 0 0 0.2 0.2 {}
C {nfet.sym} 760 680 0 0 {name=Nmi4n0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 680 0 0 {name=l41 lab=modout5b}
C {lab_pin.sym} 780 650 0 1 {name=l42 lab=modin4}
C {lab_pin.sym} 780 710 0 1 {name=l43 lab=ext_stack}
N 780 680 890 680 {lab=vss}
C {lab_pin.sym} 890 680 0 1 {name=l44 lab=vss}
T {one fin} 700 724 0 0 0.2 0.2 {}
C {nfet.sym} 760 850 0 0 {name=Nmi4n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 850 0 0 {name=l45 lab=extreg}
C {lab_pin.sym} 780 820 0 1 {name=l46 lab=ext_stack}
C {lab_pin.sym} 780 880 0 1 {name=l47 lab=vss}
N 780 850 890 850 {lab=vss}
C {lab_pin.sym} 890 850 0 1 {name=l48 lab=vss}
T {one fin} 700 894 0 0 0.2 0.2 {}
T {output drivers} 1160 -90 0 0 0.3 0.3 {}
L 4 1160 -66 1460 -66 {}
C {pfet.sym} 1220 0 0 0 {name=Noutp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 0 0 0 {name=l49 lab=modout2}
C {lab_pin.sym} 1240 -30 0 1 {name=l50 lab=out}
C {lab_pin.sym} 1240 30 0 1 {name=l51 lab=vdd}
N 1240 0 1350 0 {lab=vdd}
C {lab_pin.sym} 1350 0 0 1 {name=l52 lab=vdd}
T {four fins drive the PFD and seven register clocks} 1160 44 0 0 0.2 0.2 {}
C {nfet.sym} 1220 170 0 0 {name=Noutn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 170 0 0 {name=l53 lab=modout2}
C {lab_pin.sym} 1240 140 0 1 {name=l54 lab=out}
C {lab_pin.sym} 1240 200 0 1 {name=l55 lab=vss}
N 1240 170 1350 170 {lab=vss}
C {lab_pin.sym} 1350 170 0 1 {name=l56 lab=vss}
T {four fins} 1160 214 0 0 0.2 0.2 {}
C {pfet.sym} 1220 340 0 0 {name=Ncntbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 340 0 0 {name=l57 lab=fout3}
C {lab_pin.sym} 1240 310 0 1 {name=l58 lab=cnt8b}
C {lab_pin.sym} 1240 370 0 1 {name=l59 lab=vdd}
N 1240 340 1350 340 {lab=vdd}
C {lab_pin.sym} 1350 340 0 1 {name=l60 lab=vdd}
T {two fins, light load on the cell 3 output} 1160 384 0 0 0.2 0.2 {}
C {nfet.sym} 1220 510 0 0 {name=Ncntbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 510 0 0 {name=l61 lab=fout3}
C {lab_pin.sym} 1240 480 0 1 {name=l62 lab=cnt8b}
C {lab_pin.sym} 1240 540 0 1 {name=l63 lab=vss}
N 1240 510 1350 510 {lab=vss}
C {lab_pin.sym} 1350 510 0 1 {name=l64 lab=vss}
T {two fins} 1160 554 0 0 0.2 0.2 {}
C {pfet.sym} 1220 680 0 0 {name=Ncntp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 680 0 0 {name=l65 lab=cnt8b}
C {lab_pin.sym} 1240 650 0 1 {name=l66 lab=cnt8}
C {lab_pin.sym} 1240 710 0 1 {name=l67 lab=vdd}
N 1240 680 1350 680 {lab=vdd}
C {lab_pin.sym} 1350 680 0 1 {name=l68 lab=vdd}
T {four fins drive the counter input} 1160 724 0 0 0.2 0.2 {}
C {nfet.sym} 1220 850 0 0 {name=Ncntn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 850 0 0 {name=l69 lab=cnt8b}
C {lab_pin.sym} 1240 820 0 1 {name=l70 lab=cnt8}
C {lab_pin.sym} 1240 880 0 1 {name=l71 lab=vss}
N 1240 850 1350 850 {lab=vss}
C {lab_pin.sym} 1350 850 0 1 {name=l72 lab=vss}
T {four fins} 1160 894 0 0 0.2 0.2 {}
T {reset} 1620 -90 0 0 0.3 0.3 {}
L 4 1620 -66 1920 -66 {}
C {pfet.sym} 1680 0 0 0 {name=Nswbp_rst model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1660 0 0 0 {name=lr1 lab=rstd}
C {lab_pin.sym} 1700 -30 0 1 {name=lr2 lab=sw_up}
C {lab_pin.sym} 1700 30 0 1 {name=lr3 lab=vdd}
N 1700 0 1810 0 {lab=vdd}
C {lab_pin.sym} 1810 0 0 1 {name=lr4 lab=vdd}
T {four fins keep the swallow fall fast} 1620 44 0 0 0.2 0.2 {}
C {nfet.sym} 1680 170 0 0 {name=Nswbn_rst model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 170 0 0 {name=lr5 lab=rstd}
C {lab_pin.sym} 1700 140 0 1 {name=lr6 lab=swallowb}
C {lab_pin.sym} 1700 200 0 1 {name=lr7 lab=sw_stack}
N 1700 170 1810 170 {lab=vss}
C {lab_pin.sym} 1810 170 0 1 {name=lr8 lab=vss}
T {while held, swallow is p0reg} 1620 214 0 0 0.2 0.2 {}
T {reset buffer} 2080 -90 0 0 0.3 0.3 {}
L 4 2080 -66 2380 -66 {}
C {pfet.sym} 2140 0 0 0 {name=Nrstd1p model=pmos_lvt l=150n nfin=1}
C {lab_pin.sym} 2120 0 0 0 {name=lr101 lab=rst}
C {lab_pin.sym} 2160 -30 0 1 {name=lr102 lab=rstn}
C {lab_pin.sym} 2160 30 0 1 {name=lr103 lab=vdd}
N 2160 0 2270 0 {lab=vdd}
C {lab_pin.sym} 2270 0 0 1 {name=lr104 lab=vdd}
T {150 nm delays the release past the rst crossing} 2080 44 0 0 0.2 0.2 {}
C {nfet.sym} 2140 170 0 0 {name=Nrstd1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 170 0 0 {name=lr105 lab=rst}
C {lab_pin.sym} 2160 140 0 1 {name=lr106 lab=rstn}
C {lab_pin.sym} 2160 200 0 1 {name=lr107 lab=vss}
N 2160 170 2270 170 {lab=vss}
C {lab_pin.sym} 2270 170 0 1 {name=lr108 lab=vss}
T {one fin: the hold takes effect at once} 2080 214 0 0 0.2 0.2 {}
C {pfet.sym} 2140 340 0 0 {name=Nrstd2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 340 0 0 {name=lr109 lab=rstn}
C {lab_pin.sym} 2160 310 0 1 {name=lr110 lab=rstd}
C {lab_pin.sym} 2160 370 0 1 {name=lr111 lab=vdd}
N 2160 340 2270 340 {lab=vdd}
C {lab_pin.sym} 2270 340 0 1 {name=lr112 lab=vdd}
T {four fins drive every reset gate of the divider} 2080 384 0 0 0.2 0.2 {}
C {nfet.sym} 2140 510 0 0 {name=Nrstd2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 510 0 0 {name=lr113 lab=rstn}
C {lab_pin.sym} 2160 480 0 1 {name=lr114 lab=rstd}
C {lab_pin.sym} 2160 540 0 1 {name=lr115 lab=vss}
N 2160 510 2270 510 {lab=vss}
C {lab_pin.sym} 2270 510 0 1 {name=lr116 lab=vss}
T {four fins} 2080 554 0 0 0.2 0.2 {}
T {wire loads} 240 1210 0 0 0.3 0.3 {}
L 4 240 1234 540 1234 {}
T {one cwire per local net stands in for the wiring} 560 1216 0 0 0.2 0.2 {}
C {capacitor.sym} 300 1300 0 0 {name=Cw_swallowb value=\{cwire\}}
C {lab_pin.sym} 300 1270 0 1 {name=l73 lab=swallowb}
C {lab_pin.sym} 300 1330 0 1 {name=l74 lab=vss}
C {capacitor.sym} 460 1300 0 0 {name=Cw_sw_stack value=\{cwire\}}
C {lab_pin.sym} 460 1270 0 1 {name=l75 lab=sw_stack}
C {lab_pin.sym} 460 1330 0 1 {name=l76 lab=vss}
C {capacitor.sym} 620 1300 0 0 {name=Cw_swallow value=\{cwire\}}
C {lab_pin.sym} 620 1270 0 1 {name=l77 lab=swallow}
C {lab_pin.sym} 620 1330 0 1 {name=l78 lab=vss}
C {capacitor.sym} 780 1300 0 0 {name=Cw_modout5b value=\{cwire\}}
C {lab_pin.sym} 780 1270 0 1 {name=l79 lab=modout5b}
C {lab_pin.sym} 780 1330 0 1 {name=l80 lab=vss}
C {capacitor.sym} 940 1300 0 0 {name=Cw_modin4 value=\{cwire\}}
C {lab_pin.sym} 940 1270 0 1 {name=l81 lab=modin4}
C {lab_pin.sym} 940 1330 0 1 {name=l82 lab=vss}
C {capacitor.sym} 1100 1300 0 0 {name=Cw_ext_stack value=\{cwire\}}
C {lab_pin.sym} 1100 1270 0 1 {name=l83 lab=ext_stack}
C {lab_pin.sym} 1100 1330 0 1 {name=l84 lab=vss}
C {capacitor.sym} 1260 1300 0 0 {name=Cw_out value=\{cwire\}}
C {lab_pin.sym} 1260 1270 0 1 {name=l85 lab=out}
C {lab_pin.sym} 1260 1330 0 1 {name=l86 lab=vss}
C {capacitor.sym} 1420 1300 0 0 {name=Cw_cnt8b value=\{cwire\}}
C {lab_pin.sym} 1420 1270 0 1 {name=l87 lab=cnt8b}
C {lab_pin.sym} 1420 1330 0 1 {name=l88 lab=vss}
C {capacitor.sym} 1580 1300 0 0 {name=Cw_cnt8 value=\{cwire\}}
C {lab_pin.sym} 1580 1270 0 1 {name=l89 lab=cnt8}
C {lab_pin.sym} 1580 1330 0 1 {name=l90 lab=vss}
C {capacitor.sym} 1740 1300 0 0 {name=Cw_sw_up value=\{cwire\}}
C {lab_pin.sym} 1740 1270 0 1 {name=lr9 lab=sw_up}
C {lab_pin.sym} 1740 1330 0 1 {name=lr10 lab=vss}
C {capacitor.sym} 300 1430 0 0 {name=Cw_rstn value=\{cwire\}}
C {lab_pin.sym} 300 1400 0 1 {name=lr117 lab=rstn}
C {lab_pin.sym} 300 1460 0 1 {name=lr118 lab=vss}
C {capacitor.sym} 460 1430 0 0 {name=Cw_rstd value=\{cwire\}}
C {lab_pin.sym} 460 1400 0 1 {name=lr119 lab=rstd}
C {lab_pin.sym} 460 1460 0 1 {name=lr120 lab=vss}
