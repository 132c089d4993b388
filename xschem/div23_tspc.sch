v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div23_tspc.sch            TSPC 2/3 cell with enable
============================================================} -40 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=modin}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=p}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=enable}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=rst}
C {opin.sym} -300 -50 0 0 {name=p5 lab=fout}
C {opin.sym} -300 -20 0 0 {name=p6 lab=modout}
C {iopin.sym} -300 10 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p8 lab=vss}
T {F flop: f = enable and (fb or x)} 240 -90 0 0 0.3 0.3 {}
L 4 240 -66 540 -66 {}
C {pfet.sym} 300 0 0 0 {name=Nf_up0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=f}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=f_up}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vdd}
N 320 0 430 0 {lab=vdd}
C {lab_pin.sym} 430 0 0 1 {name=l4 lab=vdd}
T {two fins: stage 1 settles within half a clock} 240 44 0 0 0.2 0.2 {}
C {pfet.sym} 300 170 0 0 {name=Nf_up1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=xb}
C {lab_pin.sym} 320 140 0 1 {name=l6 lab=f_up}
C {lab_pin.sym} 320 200 0 1 {name=l7 lab=vdd}
N 320 170 430 170 {lab=vdd}
C {lab_pin.sym} 430 170 0 1 {name=l8 lab=vdd}
T {two fins: stage 1 settles within half a clock} 240 214 0 0 0.2 0.2 {}
C {pfet.sym} 300 340 0 0 {name=Nf_clk1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 340 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 320 310 0 1 {name=l10 lab=f_pre}
C {lab_pin.sym} 320 370 0 1 {name=l11 lab=f_up}
N 320 340 430 340 {lab=vdd}
C {lab_pin.sym} 430 340 0 1 {name=l12 lab=vdd}
T {clock device next to the node stops charge sharing} 240 384 0 0 0.2 0.2 {}
C {nfet.sym} 300 510 0 0 {name=Nf_dn0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 510 0 0 {name=l13 lab=f}
C {lab_pin.sym} 320 480 0 1 {name=l14 lab=f_pre}
C {lab_pin.sym} 320 540 0 1 {name=l15 lab=f_dn0}
N 320 510 430 510 {lab=vss}
C {lab_pin.sym} 430 510 0 1 {name=l16 lab=vss}
T {two fins in the NAND stack} 240 554 0 0 0.2 0.2 {}
C {nfet.sym} 300 680 0 0 {name=Nf_dn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 680 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 320 650 0 1 {name=l18 lab=f_dn0}
C {lab_pin.sym} 320 710 0 1 {name=l19 lab=vss}
N 320 680 430 680 {lab=vss}
C {lab_pin.sym} 430 680 0 1 {name=l20 lab=vss}
T {two fins in the NAND stack} 240 724 0 0 0.2 0.2 {}
C {pfet.sym} 300 850 0 0 {name=Nf_pre2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 850 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 320 820 0 1 {name=l22 lab=f_eval}
C {lab_pin.sym} 320 880 0 1 {name=l23 lab=vdd}
N 320 850 430 850 {lab=vdd}
C {lab_pin.sym} 430 850 0 1 {name=l24 lab=vdd}
T {two fins precharge stage 2} 240 894 0 0 0.2 0.2 {}
C {nfet.sym} 300 1020 0 0 {name=Nf_ev0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1020 0 0 {name=l25 lab=f_pre}
C {lab_pin.sym} 320 990 0 1 {name=l26 lab=f_eval}
C {lab_pin.sym} 320 1050 0 1 {name=l27 lab=f_ev0}
N 320 1020 430 1020 {lab=vss}
C {lab_pin.sym} 430 1020 0 1 {name=l28 lab=vss}
T {two fins evaluate stage 2} 240 1064 0 0 0.2 0.2 {}
C {nfet.sym} 760 0 0 0 {name=Nf_ev1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 0 0 0 {name=l29 lab=enable}
C {lab_pin.sym} 780 -30 0 1 {name=l30 lab=f_ev0}
C {lab_pin.sym} 780 30 0 1 {name=l31 lab=f_ev1}
N 780 0 890 0 {lab=vss}
C {lab_pin.sym} 890 0 0 1 {name=l32 lab=vss}
T {enable holds the cell at state B} 700 44 0 0 0.2 0.2 {}
C {nfet.sym} 760 170 0 0 {name=Nf_ev2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 780 140 0 1 {name=l34 lab=f_ev1}
C {lab_pin.sym} 780 200 0 1 {name=l35 lab=vss}
N 780 170 890 170 {lab=vss}
C {lab_pin.sym} 890 170 0 1 {name=l36 lab=vss}
T {clock foot of stage 2} 700 214 0 0 0.2 0.2 {}
C {pfet.sym} 760 340 0 0 {name=Nf_outp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 340 0 0 {name=l37 lab=f_eval}
C {lab_pin.sym} 780 310 0 1 {name=l38 lab=f}
C {lab_pin.sym} 780 370 0 1 {name=l39 lab=vdd}
N 780 340 890 340 {lab=vdd}
C {lab_pin.sym} 890 340 0 1 {name=l40 lab=vdd}
T {two fins drive the output node} 700 384 0 0 0.2 0.2 {}
C {nfet.sym} 760 510 0 0 {name=Nf_outn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 510 0 0 {name=l41 lab=f_eval}
C {lab_pin.sym} 780 480 0 1 {name=l42 lab=f}
C {lab_pin.sym} 780 540 0 1 {name=l43 lab=f_low}
N 780 510 890 510 {lab=vss}
C {lab_pin.sym} 890 510 0 1 {name=l44 lab=vss}
T {two fins in the output stack} 700 554 0 0 0.2 0.2 {}
C {nfet.sym} 760 680 0 0 {name=Nf_outclk model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 680 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 780 650 0 1 {name=l46 lab=f_low}
C {lab_pin.sym} 780 710 0 1 {name=l47 lab=vss}
N 780 680 890 680 {lab=vss}
C {lab_pin.sym} 890 680 0 1 {name=l48 lab=vss}
T {clock foot of stage 3} 700 724 0 0 0.2 0.2 {}
C {pfet.sym} 760 850 0 0 {name=Nf_keepp model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 740 850 0 0 {name=l49 lab=fb}
C {lab_pin.sym} 780 820 0 1 {name=l50 lab=f}
C {lab_pin.sym} 780 880 0 1 {name=l51 lab=vdd}
N 780 850 890 850 {lab=vdd}
C {lab_pin.sym} 890 850 0 1 {name=l52 lab=vdd}
T {one fin at 60 nm: weak enough to overwrite} 700 894 0 0 0.2 0.2 {}
C {nfet.sym} 760 1020 0 0 {name=Nf_keepn model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 740 1020 0 0 {name=l53 lab=fb}
C {lab_pin.sym} 780 990 0 1 {name=l54 lab=f}
C {lab_pin.sym} 780 1050 0 1 {name=l55 lab=vss}
N 780 1020 890 1020 {lab=vss}
C {lab_pin.sym} 890 1020 0 1 {name=l56 lab=vss}
T {keeper holds the node through long phases} 700 1064 0 0 0.2 0.2 {}
T {X flop: xb = not(fb, modin, p)} 1160 -90 0 0 0.3 0.3 {}
L 4 1160 -66 1460 -66 {}
C {pfet.sym} 1220 0 0 0 {name=Nx_up0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 0 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 1240 -30 0 1 {name=l58 lab=x_up}
C {lab_pin.sym} 1240 30 0 1 {name=l59 lab=vdd}
N 1240 0 1350 0 {lab=vdd}
C {lab_pin.sym} 1350 0 0 1 {name=l60 lab=vdd}
T {two fins: stage 1 settles within half a clock} 1160 44 0 0 0.2 0.2 {}
C {pfet.sym} 1220 170 0 0 {name=Nx_up1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 170 0 0 {name=l61 lab=modin}
C {lab_pin.sym} 1240 140 0 1 {name=l62 lab=x_up}
C {lab_pin.sym} 1240 200 0 1 {name=l63 lab=vdd}
N 1240 170 1350 170 {lab=vdd}
C {lab_pin.sym} 1350 170 0 1 {name=l64 lab=vdd}
T {two fins: stage 1 settles within half a clock} 1160 214 0 0 0.2 0.2 {}
C {pfet.sym} 1220 340 0 0 {name=Nx_up2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 340 0 0 {name=l65 lab=p}
C {lab_pin.sym} 1240 310 0 1 {name=l66 lab=x_up}
C {lab_pin.sym} 1240 370 0 1 {name=l67 lab=vdd}
N 1240 340 1350 340 {lab=vdd}
C {lab_pin.sym} 1350 340 0 1 {name=l68 lab=vdd}
T {two fins: stage 1 settles within half a clock} 1160 384 0 0 0.2 0.2 {}
C {pfet.sym} 1220 510 0 0 {name=Nx_clk1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 510 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1240 480 0 1 {name=l70 lab=x_pre}
C {lab_pin.sym} 1240 540 0 1 {name=l71 lab=x_up}
N 1240 510 1350 510 {lab=vdd}
C {lab_pin.sym} 1350 510 0 1 {name=l72 lab=vdd}
T {clock device next to the node stops charge sharing} 1160 554 0 0 0.2 0.2 {}
C {nfet.sym} 1220 680 0 0 {name=Nx_dn0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 680 0 0 {name=l73 lab=fb}
C {lab_pin.sym} 1240 650 0 1 {name=l74 lab=x_pre}
C {lab_pin.sym} 1240 710 0 1 {name=l75 lab=x_dn0}
N 1240 680 1350 680 {lab=vss}
C {lab_pin.sym} 1350 680 0 1 {name=l76 lab=vss}
T {two fins in the NAND stack} 1160 724 0 0 0.2 0.2 {}
C {nfet.sym} 1220 850 0 0 {name=Nx_dn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 850 0 0 {name=l77 lab=modin}
C {lab_pin.sym} 1240 820 0 1 {name=l78 lab=x_dn0}
C {lab_pin.sym} 1240 880 0 1 {name=l79 lab=x_dn1}
N 1240 850 1350 850 {lab=vss}
C {lab_pin.sym} 1350 850 0 1 {name=l80 lab=vss}
T {two fins in the NAND stack} 1160 894 0 0 0.2 0.2 {}
C {nfet.sym} 1220 1020 0 0 {name=Nx_dn2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 1020 0 0 {name=l81 lab=p}
C {lab_pin.sym} 1240 990 0 1 {name=l82 lab=x_dn1}
C {lab_pin.sym} 1240 1050 0 1 {name=l83 lab=vss}
N 1240 1020 1350 1020 {lab=vss}
C {lab_pin.sym} 1350 1020 0 1 {name=l84 lab=vss}
T {two fins in the NAND stack} 1160 1064 0 0 0.2 0.2 {}
C {pfet.sym} 1680 0 0 0 {name=Nx_pre2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 0 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1700 -30 0 1 {name=l86 lab=x_eval}
C {lab_pin.sym} 1700 30 0 1 {name=l87 lab=vdd}
N 1700 0 1810 0 {lab=vdd}
C {lab_pin.sym} 1810 0 0 1 {name=l88 lab=vdd}
T {two fins precharge stage 2} 1620 44 0 0 0.2 0.2 {}
C {nfet.sym} 1680 170 0 0 {name=Nx_ev0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 170 0 0 {name=l89 lab=x_pre}
C {lab_pin.sym} 1700 140 0 1 {name=l90 lab=x_eval}
C {lab_pin.sym} 1700 200 0 1 {name=l91 lab=x_ev0}
N 1700 170 1810 170 {lab=vss}
C {lab_pin.sym} 1810 170 0 1 {name=l92 lab=vss}
T {two fins evaluate stage 2} 1620 214 0 0 0.2 0.2 {}
C {nfet.sym} 1680 340 0 0 {name=Nx_ev1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 340 0 0 {name=l93 lab=clk}
C {lab_pin.sym} 1700 310 0 1 {name=l94 lab=x_ev0}
C {lab_pin.sym} 1700 370 0 1 {name=l95 lab=vss}
N 1700 340 1810 340 {lab=vss}
C {lab_pin.sym} 1810 340 0 1 {name=l96 lab=vss}
T {clock foot of stage 2} 1620 384 0 0 0.2 0.2 {}
C {pfet.sym} 1680 510 0 0 {name=Nx_outp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 510 0 0 {name=l97 lab=x_eval}
C {lab_pin.sym} 1700 480 0 1 {name=l98 lab=xb}
C {lab_pin.sym} 1700 540 0 1 {name=l99 lab=vdd}
N 1700 510 1810 510 {lab=vdd}
C {lab_pin.sym} 1810 510 0 1 {name=l100 lab=vdd}
T {two fins drive the output node} 1620 554 0 0 0.2 0.2 {}
C {nfet.sym} 1680 680 0 0 {name=Nx_outn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 680 0 0 {name=l101 lab=x_eval}
C {lab_pin.sym} 1700 650 0 1 {name=l102 lab=xb}
C {lab_pin.sym} 1700 710 0 1 {name=l103 lab=x_low}
N 1700 680 1810 680 {lab=vss}
C {lab_pin.sym} 1810 680 0 1 {name=l104 lab=vss}
T {two fins in the output stack} 1620 724 0 0 0.2 0.2 {}
C {nfet.sym} 1680 850 0 0 {name=Nx_outclk model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 850 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 1700 820 0 1 {name=l106 lab=x_low}
C {lab_pin.sym} 1700 880 0 1 {name=l107 lab=vss}
N 1700 850 1810 850 {lab=vss}
C {lab_pin.sym} 1810 850 0 1 {name=l108 lab=vss}
T {clock foot of stage 3} 1620 894 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1020 0 0 {name=Nx_keepp model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1660 1020 0 0 {name=l109 lab=x}
C {lab_pin.sym} 1700 990 0 1 {name=l110 lab=xb}
C {lab_pin.sym} 1700 1050 0 1 {name=l111 lab=vdd}
N 1700 1020 1810 1020 {lab=vdd}
C {lab_pin.sym} 1810 1020 0 1 {name=l112 lab=vdd}
T {one fin at 60 nm: weak enough to overwrite} 1620 1064 0 0 0.2 0.2 {}
C {nfet.sym} 2140 0 0 0 {name=Nx_keepn model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 2120 0 0 0 {name=l113 lab=x}
C {lab_pin.sym} 2160 -30 0 1 {name=l114 lab=xb}
C {lab_pin.sym} 2160 30 0 1 {name=l115 lab=vss}
N 2160 0 2270 0 {lab=vss}
C {lab_pin.sym} 2270 0 0 1 {name=l116 lab=vss}
T {keeper holds the node through long phases} 2080 44 0 0 0.2 0.2 {}
T {M flop: mb = not(fb and modin)} 2540 -90 0 0 0.3 0.3 {}
L 4 2540 -66 2840 -66 {}
C {pfet.sym} 2600 0 0 0 {name=Nm_up0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 0 0 0 {name=l117 lab=fb}
C {lab_pin.sym} 2620 -30 0 1 {name=l118 lab=m_up}
C {lab_pin.sym} 2620 30 0 1 {name=l119 lab=vdd}
N 2620 0 2730 0 {lab=vdd}
C {lab_pin.sym} 2730 0 0 1 {name=l120 lab=vdd}
T {two fins: stage 1 settles within half a clock} 2540 44 0 0 0.2 0.2 {}
C {pfet.sym} 2600 170 0 0 {name=Nm_up1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 170 0 0 {name=l121 lab=modin}
C {lab_pin.sym} 2620 140 0 1 {name=l122 lab=m_up}
C {lab_pin.sym} 2620 200 0 1 {name=l123 lab=vdd}
N 2620 170 2730 170 {lab=vdd}
C {lab_pin.sym} 2730 170 0 1 {name=l124 lab=vdd}
T {two fins: stage 1 settles within half a clock} 2540 214 0 0 0.2 0.2 {}
C {pfet.sym} 2600 340 0 0 {name=Nm_clk1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 340 0 0 {name=l125 lab=clk}
C {lab_pin.sym} 2620 310 0 1 {name=l126 lab=m_pre}
C {lab_pin.sym} 2620 370 0 1 {name=l127 lab=m_up}
N 2620 340 2730 340 {lab=vdd}
C {lab_pin.sym} 2730 340 0 1 {name=l128 lab=vdd}
T {clock device next to the node stops charge sharing} 2540 384 0 0 0.2 0.2 {}
C {nfet.sym} 2600 510 0 0 {name=Nm_dn0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 510 0 0 {name=l129 lab=fb}
C {lab_pin.sym} 2620 480 0 1 {name=l130 lab=m_pre}
C {lab_pin.sym} 2620 540 0 1 {name=l131 lab=m_dn0}
N 2620 510 2730 510 {lab=vss}
C {lab_pin.sym} 2730 510 0 1 {name=l132 lab=vss}
T {two fins in the NAND stack} 2540 554 0 0 0.2 0.2 {}
C {nfet.sym} 2600 680 0 0 {name=Nm_dn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 680 0 0 {name=l133 lab=modin}
C {lab_pin.sym} 2620 650 0 1 {name=l134 lab=m_dn0}
C {lab_pin.sym} 2620 710 0 1 {name=l135 lab=vss}
N 2620 680 2730 680 {lab=vss}
C {lab_pin.sym} 2730 680 0 1 {name=l136 lab=vss}
T {two fins in the NAND stack} 2540 724 0 0 0.2 0.2 {}
C {pfet.sym} 2600 850 0 0 {name=Nm_pre2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 850 0 0 {name=l137 lab=clk}
C {lab_pin.sym} 2620 820 0 1 {name=l138 lab=m_eval}
C {lab_pin.sym} 2620 880 0 1 {name=l139 lab=vdd}
N 2620 850 2730 850 {lab=vdd}
C {lab_pin.sym} 2730 850 0 1 {name=l140 lab=vdd}
T {two fins precharge stage 2} 2540 894 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1020 0 0 {name=Nm_ev0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 1020 0 0 {name=l141 lab=m_pre}
C {lab_pin.sym} 2620 990 0 1 {name=l142 lab=m_eval}
C {lab_pin.sym} 2620 1050 0 1 {name=l143 lab=m_ev0}
N 2620 1020 2730 1020 {lab=vss}
C {lab_pin.sym} 2730 1020 0 1 {name=l144 lab=vss}
T {two fins evaluate stage 2} 2540 1064 0 0 0.2 0.2 {}
C {nfet.sym} 3060 0 0 0 {name=Nm_ev1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3040 0 0 0 {name=l145 lab=clk}
C {lab_pin.sym} 3080 -30 0 1 {name=l146 lab=m_ev0}
C {lab_pin.sym} 3080 30 0 1 {name=l147 lab=vss}
N 3080 0 3190 0 {lab=vss}
C {lab_pin.sym} 3190 0 0 1 {name=l148 lab=vss}
T {clock foot of stage 2} 3000 44 0 0 0.2 0.2 {}
C {pfet.sym} 3060 170 0 0 {name=Nm_outp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3040 170 0 0 {name=l149 lab=m_eval}
C {lab_pin.sym} 3080 140 0 1 {name=l150 lab=mb}
C {lab_pin.sym} 3080 200 0 1 {name=l151 lab=vdd}
N 3080 170 3190 170 {lab=vdd}
C {lab_pin.sym} 3190 170 0 1 {name=l152 lab=vdd}
T {two fins drive the output node} 3000 214 0 0 0.2 0.2 {}
C {nfet.sym} 3060 340 0 0 {name=Nm_outn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3040 340 0 0 {name=l153 lab=m_eval}
C {lab_pin.sym} 3080 310 0 1 {name=l154 lab=mb}
C {lab_pin.sym} 3080 370 0 1 {name=l155 lab=m_low}
N 3080 340 3190 340 {lab=vss}
C {lab_pin.sym} 3190 340 0 1 {name=l156 lab=vss}
T {two fins in the output stack} 3000 384 0 0 0.2 0.2 {}
C {nfet.sym} 3060 510 0 0 {name=Nm_outclk model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3040 510 0 0 {name=l157 lab=clk}
C {lab_pin.sym} 3080 480 0 1 {name=l158 lab=m_low}
C {lab_pin.sym} 3080 540 0 1 {name=l159 lab=vss}
N 3080 510 3190 510 {lab=vss}
C {lab_pin.sym} 3190 510 0 1 {name=l160 lab=vss}
T {clock foot of stage 3} 3000 554 0 0 0.2 0.2 {}
C {pfet.sym} 3060 680 0 0 {name=Nm_keepp model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 3040 680 0 0 {name=l161 lab=modout}
C {lab_pin.sym} 3080 650 0 1 {name=l162 lab=mb}
C {lab_pin.sym} 3080 710 0 1 {name=l163 lab=vdd}
N 3080 680 3190 680 {lab=vdd}
C {lab_pin.sym} 3190 680 0 1 {name=l164 lab=vdd}
T {one fin at 60 nm: weak enough to overwrite} 3000 724 0 0 0.2 0.2 {}
C {nfet.sym} 3060 850 0 0 {name=Nm_keepn model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 3040 850 0 0 {name=l165 lab=modout}
C {lab_pin.sym} 3080 820 0 1 {name=l166 lab=mb}
C {lab_pin.sym} 3080 880 0 1 {name=l167 lab=vss}
N 3080 850 3190 850 {lab=vss}
C {lab_pin.sym} 3190 850 0 1 {name=l168 lab=vss}
T {keeper holds the node through long phases} 3000 894 0 0 0.2 0.2 {}
T {inverters} 3460 -90 0 0 0.3 0.3 {}
L 4 3460 -66 3760 -66 {}
C {pfet.sym} 3520 0 0 0 {name=Nfbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3500 0 0 0 {name=l169 lab=f}
C {lab_pin.sym} 3540 -30 0 1 {name=l170 lab=fb}
C {lab_pin.sym} 3540 30 0 1 {name=l171 lab=vdd}
N 3540 0 3650 0 {lab=vdd}
C {lab_pin.sym} 3650 0 0 1 {name=l172 lab=vdd}
T {two fins feed three gates} 3460 44 0 0 0.2 0.2 {}
C {nfet.sym} 3520 170 0 0 {name=Nfbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3500 170 0 0 {name=l173 lab=f}
C {lab_pin.sym} 3540 140 0 1 {name=l174 lab=fb}
C {lab_pin.sym} 3540 200 0 1 {name=l175 lab=vss}
N 3540 170 3650 170 {lab=vss}
C {lab_pin.sym} 3650 170 0 1 {name=l176 lab=vss}
T {two fins} 3460 214 0 0 0.2 0.2 {}
C {pfet.sym} 3520 340 0 0 {name=Nfoutp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3500 340 0 0 {name=l177 lab=fb}
C {lab_pin.sym} 3540 310 0 1 {name=l178 lab=fout}
C {lab_pin.sym} 3540 370 0 1 {name=l179 lab=vdd}
N 3540 340 3650 340 {lab=vdd}
C {lab_pin.sym} 3650 340 0 1 {name=l180 lab=vdd}
T {four fins drive the next cell clock} 3460 384 0 0 0.2 0.2 {}
C {nfet.sym} 3520 510 0 0 {name=Nfoutn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3500 510 0 0 {name=l181 lab=fb}
C {lab_pin.sym} 3540 480 0 1 {name=l182 lab=fout}
C {lab_pin.sym} 3540 540 0 1 {name=l183 lab=fout_low}
N 3540 510 3650 510 {lab=vss}
C {lab_pin.sym} 3650 510 0 1 {name=l184 lab=vss}
T {four fins} 3460 554 0 0 0.2 0.2 {}
C {pfet.sym} 3520 680 0 0 {name=Nxp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3500 680 0 0 {name=l185 lab=xb}
C {lab_pin.sym} 3540 650 0 1 {name=l186 lab=x}
C {lab_pin.sym} 3540 710 0 1 {name=l187 lab=vdd}
N 3540 680 3650 680 {lab=vdd}
C {lab_pin.sym} 3650 680 0 1 {name=l188 lab=vdd}
T {one fin only drives the keeper} 3460 724 0 0 0.2 0.2 {}
C {nfet.sym} 3520 850 0 0 {name=Nxn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3500 850 0 0 {name=l189 lab=xb}
C {lab_pin.sym} 3540 820 0 1 {name=l190 lab=x}
C {lab_pin.sym} 3540 880 0 1 {name=l191 lab=vss}
N 3540 850 3650 850 {lab=vss}
C {lab_pin.sym} 3650 850 0 1 {name=l192 lab=vss}
T {one fin} 3460 894 0 0 0.2 0.2 {}
C {pfet.sym} 3520 1020 0 0 {name=Nmodp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3500 1020 0 0 {name=l193 lab=mb}
C {lab_pin.sym} 3540 990 0 1 {name=l194 lab=modout}
C {lab_pin.sym} 3540 1050 0 1 {name=l195 lab=vdd}
N 3540 1020 3650 1020 {lab=vdd}
C {lab_pin.sym} 3650 1020 0 1 {name=l196 lab=vdd}
T {two fins drive the previous cell} 3460 1064 0 0 0.2 0.2 {}
C {nfet.sym} 3980 0 0 0 {name=Nmodn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3960 0 0 0 {name=l197 lab=mb}
C {lab_pin.sym} 4000 -30 0 1 {name=l198 lab=modout}
C {lab_pin.sym} 4000 30 0 1 {name=l199 lab=vss}
N 4000 0 4110 0 {lab=vss}
C {lab_pin.sym} 4110 0 0 1 {name=l200 lab=vss}
T {two fins} 3920 44 0 0 0.2 0.2 {}
T {A swallow stretches the high phase of fout, so its rising edge always comes at
the decision. Enable low holds the cell at its ready state with f, x and mod low.
Stage 3 of each flop carries a weak keeper for long clock phases and hot corners.
rst holds fout high, f at p and enable, and x and mod low: the state just after an output edge.} 600 -330 0 0 0.2 0.2 {}
T {reset} 4380 -90 0 0 0.3 0.3 {}
L 4 4380 -66 4680 -66 {}
C {pfet.sym} 4440 0 0 0 {name=Nrstbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 0 0 0 {name=lr1 lab=rst}
C {lab_pin.sym} 4460 -30 0 1 {name=lr2 lab=rstb}
C {lab_pin.sym} 4460 30 0 1 {name=lr3 lab=vdd}
N 4460 0 4570 0 {lab=vdd}
C {lab_pin.sym} 4570 0 0 1 {name=lr4 lab=vdd}
T {one fin: rstb drives three gates} 4380 44 0 0 0.2 0.2 {}
C {nfet.sym} 4440 170 0 0 {name=Nrstbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 170 0 0 {name=lr5 lab=rst}
C {lab_pin.sym} 4460 140 0 1 {name=lr6 lab=rstb}
C {lab_pin.sym} 4460 200 0 1 {name=lr7 lab=vss}
N 4460 170 4570 170 {lab=vss}
C {lab_pin.sym} 4570 170 0 1 {name=lr8 lab=vss}
T {one fin} 4380 214 0 0 0.2 0.2 {}
C {nfet.sym} 4440 340 0 0 {name=Nf_rstpre model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 340 0 0 {name=lr9 lab=rst}
C {lab_pin.sym} 4460 310 0 1 {name=lr10 lab=f_pre}
C {lab_pin.sym} 4460 370 0 1 {name=lr11 lab=vss}
N 4460 340 4570 340 {lab=vss}
C {lab_pin.sym} 4570 340 0 1 {name=lr12 lab=vss}
T {stage 1 low, so stage 2 cannot discharge} 4380 384 0 0 0.2 0.2 {}
C {nfet.sym} 4440 510 0 0 {name=Nf_rstlo0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 510 0 0 {name=lr13 lab=rst}
C {lab_pin.sym} 4460 480 0 1 {name=lr14 lab=f_eval}
C {lab_pin.sym} 4460 540 0 1 {name=lr15 lab=f_rl0}
N 4460 510 4570 510 {lab=vss}
C {lab_pin.sym} 4570 510 0 1 {name=lr16 lab=vss}
T {next to the node: no load while rst is low} 4380 554 0 0 0.2 0.2 {}
C {nfet.sym} 4440 680 0 0 {name=Nf_rstlo1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 680 0 0 {name=lr17 lab=p}
C {lab_pin.sym} 4460 650 0 1 {name=lr18 lab=f_rl0}
C {lab_pin.sym} 4460 710 0 1 {name=lr19 lab=f_rl1}
N 4460 680 4570 680 {lab=vss}
C {lab_pin.sym} 4570 680 0 1 {name=lr20 lab=vss}
T {f_eval low sets f where p and enable are high} 4380 724 0 0 0.2 0.2 {}
C {nfet.sym} 4440 850 0 0 {name=Nf_rstlo2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 850 0 0 {name=lr21 lab=enable}
C {lab_pin.sym} 4460 820 0 1 {name=lr22 lab=f_rl1}
C {lab_pin.sym} 4460 880 0 1 {name=lr23 lab=vss}
N 4460 850 4570 850 {lab=vss}
C {lab_pin.sym} 4570 850 0 1 {name=lr24 lab=vss}
T {one fin: nothing fights it with the clock high} 4380 894 0 0 0.2 0.2 {}
C {pfet.sym} 4440 1020 0 0 {name=Nf_rsthi0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 1020 0 0 {name=lr25 lab=rstb}
C {lab_pin.sym} 4460 990 0 1 {name=lr26 lab=f_eval}
C {lab_pin.sym} 4460 1050 0 1 {name=lr27 lab=f_rh0}
N 4460 1020 4570 1020 {lab=vdd}
C {lab_pin.sym} 4570 1020 0 1 {name=lr28 lab=vdd}
T {next to the node: no load while rst is low} 4380 1064 0 0 0.2 0.2 {}
C {pfet.sym} 4900 0 0 0 {name=Nf_rsthi1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4880 0 0 0 {name=lr29 lab=p}
C {lab_pin.sym} 4920 -30 0 1 {name=lr30 lab=f_rh0}
C {lab_pin.sym} 4920 30 0 1 {name=lr31 lab=vdd}
N 4920 0 5030 0 {lab=vdd}
C {lab_pin.sym} 5030 0 0 1 {name=lr32 lab=vdd}
T {f_eval high clears f where p is low} 4840 44 0 0 0.2 0.2 {}
C {pfet.sym} 4900 170 0 0 {name=Nf_rsthi2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4880 170 0 0 {name=lr33 lab=enable}
C {lab_pin.sym} 4920 140 0 1 {name=lr34 lab=f_rh0}
C {lab_pin.sym} 4920 200 0 1 {name=lr35 lab=vdd}
N 4920 170 5030 170 {lab=vdd}
C {lab_pin.sym} 5030 170 0 1 {name=lr36 lab=vdd}
T {or where enable is low} 4840 214 0 0 0.2 0.2 {}
C {nfet.sym} 4900 340 0 0 {name=Nx_rst model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4880 340 0 0 {name=lr37 lab=rst}
C {lab_pin.sym} 4920 310 0 1 {name=lr38 lab=x_eval}
C {lab_pin.sym} 4920 370 0 1 {name=lr39 lab=vss}
N 4920 340 5030 340 {lab=vss}
C {lab_pin.sym} 5030 340 0 1 {name=lr40 lab=vss}
T {x_eval low holds x low} 4840 384 0 0 0.2 0.2 {}
C {nfet.sym} 4900 510 0 0 {name=Nm_rst model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4880 510 0 0 {name=lr41 lab=rst}
C {lab_pin.sym} 4920 480 0 1 {name=lr42 lab=m_eval}
C {lab_pin.sym} 4920 540 0 1 {name=lr43 lab=vss}
N 4920 510 5030 510 {lab=vss}
C {lab_pin.sym} 5030 510 0 1 {name=lr44 lab=vss}
T {m_eval low holds modout low} 4840 554 0 0 0.2 0.2 {}
C {nfet.sym} 4900 680 0 0 {name=Nfout_rstn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4880 680 0 0 {name=lr45 lab=rstb}
C {lab_pin.sym} 4920 650 0 1 {name=lr46 lab=fout_low}
C {lab_pin.sym} 4920 710 0 1 {name=lr47 lab=vss}
N 4920 680 5030 680 {lab=vss}
C {lab_pin.sym} 5030 680 0 1 {name=lr48 lab=vss}
T {in series with Nfoutn and as wide} 4840 724 0 0 0.2 0.2 {}
C {pfet.sym} 4900 850 0 0 {name=Nfout_rstp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4880 850 0 0 {name=lr49 lab=rstb}
C {lab_pin.sym} 4920 820 0 1 {name=lr50 lab=fout}
C {lab_pin.sym} 4920 880 0 1 {name=lr51 lab=vdd}
N 4920 850 5030 850 {lab=vdd}
C {lab_pin.sym} 5030 850 0 1 {name=lr52 lab=vdd}
T {holds the next cell clock high while held} 4840 894 0 0 0.2 0.2 {}
T {wire loads} 240 1410 0 0 0.3 0.3 {}
L 4 240 1434 540 1434 {}
T {one cwire per local net stands in for the wiring} 560 1416 0 0 0.2 0.2 {}
C {capacitor.sym} 300 1500 0 0 {name=Cw_f_pre value=\{cwire\}}
C {lab_pin.sym} 300 1470 0 1 {name=l201 lab=f_pre}
C {lab_pin.sym} 300 1530 0 1 {name=l202 lab=vss}
C {capacitor.sym} 460 1500 0 0 {name=Cw_f_up value=\{cwire\}}
C {lab_pin.sym} 460 1470 0 1 {name=l203 lab=f_up}
C {lab_pin.sym} 460 1530 0 1 {name=l204 lab=vss}
C {capacitor.sym} 620 1500 0 0 {name=Cw_f_dn0 value=\{cwire\}}
C {lab_pin.sym} 620 1470 0 1 {name=l205 lab=f_dn0}
C {lab_pin.sym} 620 1530 0 1 {name=l206 lab=vss}
C {capacitor.sym} 780 1500 0 0 {name=Cw_f_eval value=\{cwire\}}
C {lab_pin.sym} 780 1470 0 1 {name=l207 lab=f_eval}
C {lab_pin.sym} 780 1530 0 1 {name=l208 lab=vss}
C {capacitor.sym} 940 1500 0 0 {name=Cw_f_ev0 value=\{cwire\}}
C {lab_pin.sym} 940 1470 0 1 {name=l209 lab=f_ev0}
C {lab_pin.sym} 940 1530 0 1 {name=l210 lab=vss}
C {capacitor.sym} 1100 1500 0 0 {name=Cw_f_ev1 value=\{cwire\}}
C {lab_pin.sym} 1100 1470 0 1 {name=l211 lab=f_ev1}
C {lab_pin.sym} 1100 1530 0 1 {name=l212 lab=vss}
C {capacitor.sym} 1260 1500 0 0 {name=Cw_f value=\{cwire\}}
C {lab_pin.sym} 1260 1470 0 1 {name=l213 lab=f}
C {lab_pin.sym} 1260 1530 0 1 {name=l214 lab=vss}
C {capacitor.sym} 1420 1500 0 0 {name=Cw_f_low value=\{cwire\}}
C {lab_pin.sym} 1420 1470 0 1 {name=l215 lab=f_low}
C {lab_pin.sym} 1420 1530 0 1 {name=l216 lab=vss}
C {capacitor.sym} 1580 1500 0 0 {name=Cw_x_pre value=\{cwire\}}
C {lab_pin.sym} 1580 1470 0 1 {name=l217 lab=x_pre}
C {lab_pin.sym} 1580 1530 0 1 {name=l218 lab=vss}
C {capacitor.sym} 1740 1500 0 0 {name=Cw_x_up value=\{cwire\}}
C {lab_pin.sym} 1740 1470 0 1 {name=l219 lab=x_up}
C {lab_pin.sym} 1740 1530 0 1 {name=l220 lab=vss}
C {capacitor.sym} 300 1630 0 0 {name=Cw_x_dn0 value=\{cwire\}}
C {lab_pin.sym} 300 1600 0 1 {name=l221 lab=x_dn0}
C {lab_pin.sym} 300 1660 0 1 {name=l222 lab=vss}
C {capacitor.sym} 460 1630 0 0 {name=Cw_x_dn1 value=\{cwire\}}
C {lab_pin.sym} 460 1600 0 1 {name=l223 lab=x_dn1}
C {lab_pin.sym} 460 1660 0 1 {name=l224 lab=vss}
C {capacitor.sym} 620 1630 0 0 {name=Cw_x_eval value=\{cwire\}}
C {lab_pin.sym} 620 1600 0 1 {name=l225 lab=x_eval}
C {lab_pin.sym} 620 1660 0 1 {name=l226 lab=vss}
C {capacitor.sym} 780 1630 0 0 {name=Cw_x_ev0 value=\{cwire\}}
C {lab_pin.sym} 780 1600 0 1 {name=l227 lab=x_ev0}
C {lab_pin.sym} 780 1660 0 1 {name=l228 lab=vss}
C {capacitor.sym} 940 1630 0 0 {name=Cw_xb value=\{cwire\}}
C {lab_pin.sym} 940 1600 0 1 {name=l229 lab=xb}
C {lab_pin.sym} 940 1660 0 1 {name=l230 lab=vss}
C {capacitor.sym} 1100 1630 0 0 {name=Cw_x_low value=\{cwire\}}
C {lab_pin.sym} 1100 1600 0 1 {name=l231 lab=x_low}
C {lab_pin.sym} 1100 1660 0 1 {name=l232 lab=vss}
C {capacitor.sym} 1260 1630 0 0 {name=Cw_m_pre value=\{cwire\}}
C {lab_pin.sym} 1260 1600 0 1 {name=l233 lab=m_pre}
C {lab_pin.sym} 1260 1660 0 1 {name=l234 lab=vss}
C {capacitor.sym} 1420 1630 0 0 {name=Cw_m_up value=\{cwire\}}
C {lab_pin.sym} 1420 1600 0 1 {name=l235 lab=m_up}
C {lab_pin.sym} 1420 1660 0 1 {name=l236 lab=vss}
C {capacitor.sym} 1580 1630 0 0 {name=Cw_m_dn0 value=\{cwire\}}
C {lab_pin.sym} 1580 1600 0 1 {name=l237 lab=m_dn0}
C {lab_pin.sym} 1580 1660 0 1 {name=l238 lab=vss}
C {capacitor.sym} 1740 1630 0 0 {name=Cw_m_eval value=\{cwire\}}
C {lab_pin.sym} 1740 1600 0 1 {name=l239 lab=m_eval}
C {lab_pin.sym} 1740 1660 0 1 {name=l240 lab=vss}
C {capacitor.sym} 300 1760 0 0 {name=Cw_m_ev0 value=\{cwire\}}
C {lab_pin.sym} 300 1730 0 1 {name=l241 lab=m_ev0}
C {lab_pin.sym} 300 1790 0 1 {name=l242 lab=vss}
C {capacitor.sym} 460 1760 0 0 {name=Cw_mb value=\{cwire\}}
C {lab_pin.sym} 460 1730 0 1 {name=l243 lab=mb}
C {lab_pin.sym} 460 1790 0 1 {name=l244 lab=vss}
C {capacitor.sym} 620 1760 0 0 {name=Cw_m_low value=\{cwire\}}
C {lab_pin.sym} 620 1730 0 1 {name=l245 lab=m_low}
C {lab_pin.sym} 620 1790 0 1 {name=l246 lab=vss}
C {capacitor.sym} 780 1760 0 0 {name=Cw_fb value=\{cwire\}}
C {lab_pin.sym} 780 1730 0 1 {name=l247 lab=fb}
C {lab_pin.sym} 780 1790 0 1 {name=l248 lab=vss}
C {capacitor.sym} 940 1760 0 0 {name=Cw_fout value=\{cwire\}}
C {lab_pin.sym} 940 1730 0 1 {name=l249 lab=fout}
C {lab_pin.sym} 940 1790 0 1 {name=l250 lab=vss}
C {capacitor.sym} 1100 1760 0 0 {name=Cw_x value=\{cwire\}}
C {lab_pin.sym} 1100 1730 0 1 {name=l251 lab=x}
C {lab_pin.sym} 1100 1790 0 1 {name=l252 lab=vss}
C {capacitor.sym} 1260 1760 0 0 {name=Cw_modout value=\{cwire\}}
C {lab_pin.sym} 1260 1730 0 1 {name=l253 lab=modout}
C {lab_pin.sym} 1260 1790 0 1 {name=l254 lab=vss}
C {capacitor.sym} 1420 1760 0 0 {name=Cw_rstb value=\{cwire\}}
C {lab_pin.sym} 1420 1730 0 1 {name=lr53 lab=rstb}
C {lab_pin.sym} 1420 1790 0 1 {name=lr54 lab=vss}
C {capacitor.sym} 1580 1760 0 0 {name=Cw_f_rl0 value=\{cwire\}}
C {lab_pin.sym} 1580 1730 0 1 {name=lr55 lab=f_rl0}
C {lab_pin.sym} 1580 1790 0 1 {name=lr56 lab=vss}
C {capacitor.sym} 1740 1760 0 0 {name=Cw_f_rl1 value=\{cwire\}}
C {lab_pin.sym} 1740 1730 0 1 {name=lr57 lab=f_rl1}
C {lab_pin.sym} 1740 1790 0 1 {name=lr58 lab=vss}
C {capacitor.sym} 300 1890 0 0 {name=Cw_f_rh0 value=\{cwire\}}
C {lab_pin.sym} 300 1860 0 1 {name=lr59 lab=f_rh0}
C {lab_pin.sym} 300 1920 0 1 {name=lr60 lab=vss}
C {capacitor.sym} 460 1890 0 0 {name=Cw_fout_low value=\{cwire\}}
C {lab_pin.sym} 460 1860 0 1 {name=lr61 lab=fout_low}
C {lab_pin.sym} 460 1920 0 1 {name=lr62 lab=vss}
