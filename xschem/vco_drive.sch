v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
vco_drive.sch            plate drivers for the band banks
================================================================} -420 -520 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -380 0 0 {name=p1 lab=band4}
C {ipin.sym} -380 -340 0 0 {name=p2 lab=band3}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=band2}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=band1}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=band0}
C {opin.sym} -380 -180 0 0 {name=p6 lab=pplate4}
C {opin.sym} -380 -140 0 0 {name=p7 lab=pplate3}
C {opin.sym} -380 -100 0 0 {name=p8 lab=pplate2}
C {opin.sym} -380 -60 0 0 {name=p9 lab=pplate1}
C {opin.sym} -380 -20 0 0 {name=p10 lab=pplate0}
C {opin.sym} -380 20 0 0 {name=p11 lab=nplate4}
C {opin.sym} -380 60 0 0 {name=p12 lab=nplate3}
C {opin.sym} -380 100 0 0 {name=p13 lab=nplate2}
C {opin.sym} -380 140 0 0 {name=p14 lab=nplate1}
C {opin.sym} -380 180 0 0 {name=p15 lab=nplate0}
C {iopin.sym} -380 220 0 0 {name=p16 lab=vdd}
C {iopin.sym} -380 260 0 0 {name=p17 lab=vss}
T {Bit 0, weight 1} 2940 -460 0 0 0.3 0.3 {}
C {pfet.sym} 3000 -380 0 0 {name=Ninvp0 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 -410 0 0 {name=l18 lab=bandn0}
C {lab_pin.sym} 2980 -380 0 0 {name=l19 lab=band0}
C {lab_pin.sym} 3020 -350 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 3020 -380 0 0 {name=l21 lab=vdd}
T {input inverter, light band line load} 3110 -388 0 0 0.2 0.2 {}
C {nfet.sym} 3000 -260 0 0 {name=Ninvn0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 -290 0 0 {name=l22 lab=bandn0}
C {lab_pin.sym} 2980 -260 0 0 {name=l23 lab=band0}
C {lab_pin.sym} 3020 -230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 3020 -260 0 0 {name=l25 lab=vss}
T {input inverter} 3110 -268 0 0 0.2 0.2 {}
C {pfet.sym} 3000 -140 0 0 {name=Nbufp0 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 -170 0 0 {name=l26 lab=bandp0}
C {lab_pin.sym} 2980 -140 0 0 {name=l27 lab=bandn0}
C {lab_pin.sym} 3020 -110 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 3020 -140 0 0 {name=l29 lab=vdd}
T {restores the true polarity} 3110 -148 0 0 0.2 0.2 {}
C {nfet.sym} 3000 -20 0 0 {name=Nbufn0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 -50 0 0 {name=l30 lab=bandp0}
C {lab_pin.sym} 2980 -20 0 0 {name=l31 lab=bandn0}
C {lab_pin.sym} 3020 10 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 3020 -20 0 0 {name=l33 lab=vss}
T {restores the true polarity} 3110 -28 0 0 0.2 0.2 {}
C {pfet.sym} 3000 100 0 0 {name=Npupp0 model=pmos_lvt l=20n nfin=168}
C {lab_pin.sym} 3020 70 0 0 {name=l34 lab=pplate0}
C {lab_pin.sym} 2980 100 0 0 {name=l35 lab=bandn0}
C {lab_pin.sym} 3020 130 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 3020 100 0 0 {name=l37 lab=vdd}
T {carries three P capacitor currents} 3110 92 0 0 0.2 0.2 {}
C {nfet.sym} 3000 220 0 0 {name=Npdnp0 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3020 190 0 0 {name=l38 lab=pplate0}
C {lab_pin.sym} 2980 220 0 0 {name=l39 lab=bandn0}
C {lab_pin.sym} 3020 250 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 3020 220 0 0 {name=l41 lab=vss}
T {holds the P plates low, no current} 3110 212 0 0 0.2 0.2 {}
C {pfet.sym} 3000 340 0 0 {name=Npupn0 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3020 310 0 0 {name=l42 lab=nplate0}
C {lab_pin.sym} 2980 340 0 0 {name=l43 lab=bandp0}
C {lab_pin.sym} 3020 370 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 3020 340 0 0 {name=l45 lab=vdd}
T {holds the N plates high, no current} 3110 332 0 0 0.2 0.2 {}
C {nfet.sym} 3000 460 0 0 {name=Npdnn0 model=nmos_lvt l=20n nfin=108}
C {lab_pin.sym} 3020 430 0 0 {name=l46 lab=nplate0}
C {lab_pin.sym} 2980 460 0 0 {name=l47 lab=bandp0}
C {lab_pin.sym} 3020 490 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 3020 460 0 0 {name=l49 lab=vss}
T {carries three N capacitor currents} 3110 452 0 0 0.2 0.2 {}
C {capacitor.sym} 3000 580 0 0 {name=Cbandn0 value=\{cwire\}}
C {lab_pin.sym} 3000 550 0 0 {name=l50 lab=bandn0}
C {lab_pin.sym} 3000 610 0 0 {name=l51 lab=vss}
T {wire load} 3060 572 0 0 0.2 0.2 {}
C {capacitor.sym} 3200 580 0 0 {name=Cbandp0 value=\{cwire\}}
C {lab_pin.sym} 3200 550 0 0 {name=l52 lab=bandp0}
C {lab_pin.sym} 3200 610 0 0 {name=l53 lab=vss}
T {wire load} 3260 572 0 0 0.2 0.2 {}
T {Bit 1, weight 2} 2240 -460 0 0 0.3 0.3 {}
C {pfet.sym} 2300 -380 0 0 {name=Ninvp1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2320 -410 0 0 {name=l54 lab=bandn1}
C {lab_pin.sym} 2280 -380 0 0 {name=l55 lab=band1}
C {lab_pin.sym} 2320 -350 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2320 -380 0 0 {name=l57 lab=vdd}
T {input inverter, light band line load} 2410 -388 0 0 0.2 0.2 {}
C {nfet.sym} 2300 -260 0 0 {name=Ninvn1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2320 -290 0 0 {name=l58 lab=bandn1}
C {lab_pin.sym} 2280 -260 0 0 {name=l59 lab=band1}
C {lab_pin.sym} 2320 -230 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2320 -260 0 0 {name=l61 lab=vss}
T {input inverter} 2410 -268 0 0 0.2 0.2 {}
C {pfet.sym} 2300 -140 0 0 {name=Nbufp1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2320 -170 0 0 {name=l62 lab=bandp1}
C {lab_pin.sym} 2280 -140 0 0 {name=l63 lab=bandn1}
C {lab_pin.sym} 2320 -110 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2320 -140 0 0 {name=l65 lab=vdd}
T {restores the true polarity} 2410 -148 0 0 0.2 0.2 {}
C {nfet.sym} 2300 -20 0 0 {name=Nbufn1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2320 -50 0 0 {name=l66 lab=bandp1}
C {lab_pin.sym} 2280 -20 0 0 {name=l67 lab=bandn1}
C {lab_pin.sym} 2320 10 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 2320 -20 0 0 {name=l69 lab=vss}
T {restores the true polarity} 2410 -28 0 0 0.2 0.2 {}
C {pfet.sym} 2300 100 0 0 {name=Npupp1 model=pmos_lvt l=20n nfin=336}
C {lab_pin.sym} 2320 70 0 0 {name=l70 lab=pplate1}
C {lab_pin.sym} 2280 100 0 0 {name=l71 lab=bandn1}
C {lab_pin.sym} 2320 130 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 2320 100 0 0 {name=l73 lab=vdd}
T {carries three P capacitor currents} 2410 92 0 0 0.2 0.2 {}
C {nfet.sym} 2300 220 0 0 {name=Npdnp1 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2320 190 0 0 {name=l74 lab=pplate1}
C {lab_pin.sym} 2280 220 0 0 {name=l75 lab=bandn1}
C {lab_pin.sym} 2320 250 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2320 220 0 0 {name=l77 lab=vss}
T {holds the P plates low, no current} 2410 212 0 0 0.2 0.2 {}
C {pfet.sym} 2300 340 0 0 {name=Npupn1 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2320 310 0 0 {name=l78 lab=nplate1}
C {lab_pin.sym} 2280 340 0 0 {name=l79 lab=bandp1}
C {lab_pin.sym} 2320 370 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 2320 340 0 0 {name=l81 lab=vdd}
T {holds the N plates high, no current} 2410 332 0 0 0.2 0.2 {}
C {nfet.sym} 2300 460 0 0 {name=Npdnn1 model=nmos_lvt l=20n nfin=216}
C {lab_pin.sym} 2320 430 0 0 {name=l82 lab=nplate1}
C {lab_pin.sym} 2280 460 0 0 {name=l83 lab=bandp1}
C {lab_pin.sym} 2320 490 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 2320 460 0 0 {name=l85 lab=vss}
T {carries three N capacitor currents} 2410 452 0 0 0.2 0.2 {}
C {capacitor.sym} 2300 580 0 0 {name=Cbandn1 value=\{cwire\}}
C {lab_pin.sym} 2300 550 0 0 {name=l86 lab=bandn1}
C {lab_pin.sym} 2300 610 0 0 {name=l87 lab=vss}
T {wire load} 2360 572 0 0 0.2 0.2 {}
C {capacitor.sym} 2500 580 0 0 {name=Cbandp1 value=\{cwire\}}
C {lab_pin.sym} 2500 550 0 0 {name=l88 lab=bandp1}
C {lab_pin.sym} 2500 610 0 0 {name=l89 lab=vss}
T {wire load} 2560 572 0 0 0.2 0.2 {}
T {Bit 2, weight 4} 1540 -460 0 0 0.3 0.3 {}
C {pfet.sym} 1600 -380 0 0 {name=Ninvp2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 -410 0 0 {name=l90 lab=bandn2}
C {lab_pin.sym} 1580 -380 0 0 {name=l91 lab=band2}
C {lab_pin.sym} 1620 -350 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1620 -380 0 0 {name=l93 lab=vdd}
T {input inverter, light band line load} 1710 -388 0 0 0.2 0.2 {}
C {nfet.sym} 1600 -260 0 0 {name=Ninvn2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 -290 0 0 {name=l94 lab=bandn2}
C {lab_pin.sym} 1580 -260 0 0 {name=l95 lab=band2}
C {lab_pin.sym} 1620 -230 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1620 -260 0 0 {name=l97 lab=vss}
T {input inverter} 1710 -268 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -140 0 0 {name=Nbufp2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 -170 0 0 {name=l98 lab=bandp2}
C {lab_pin.sym} 1580 -140 0 0 {name=l99 lab=bandn2}
C {lab_pin.sym} 1620 -110 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1620 -140 0 0 {name=l101 lab=vdd}
T {restores the true polarity} 1710 -148 0 0 0.2 0.2 {}
C {nfet.sym} 1600 -20 0 0 {name=Nbufn2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 -50 0 0 {name=l102 lab=bandp2}
C {lab_pin.sym} 1580 -20 0 0 {name=l103 lab=bandn2}
C {lab_pin.sym} 1620 10 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1620 -20 0 0 {name=l105 lab=vss}
T {restores the true polarity} 1710 -28 0 0 0.2 0.2 {}
C {pfet.sym} 1600 100 0 0 {name=Npupp2 model=pmos_lvt l=20n nfin=672}
C {lab_pin.sym} 1620 70 0 0 {name=l106 lab=pplate2}
C {lab_pin.sym} 1580 100 0 0 {name=l107 lab=bandn2}
C {lab_pin.sym} 1620 130 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1620 100 0 0 {name=l109 lab=vdd}
T {carries three P capacitor currents} 1710 92 0 0 0.2 0.2 {}
C {nfet.sym} 1600 220 0 0 {name=Npdnp2 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1620 190 0 0 {name=l110 lab=pplate2}
C {lab_pin.sym} 1580 220 0 0 {name=l111 lab=bandn2}
C {lab_pin.sym} 1620 250 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1620 220 0 0 {name=l113 lab=vss}
T {holds the P plates low, no current} 1710 212 0 0 0.2 0.2 {}
C {pfet.sym} 1600 340 0 0 {name=Npupn2 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1620 310 0 0 {name=l114 lab=nplate2}
C {lab_pin.sym} 1580 340 0 0 {name=l115 lab=bandp2}
C {lab_pin.sym} 1620 370 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1620 340 0 0 {name=l117 lab=vdd}
T {holds the N plates high, no current} 1710 332 0 0 0.2 0.2 {}
C {nfet.sym} 1600 460 0 0 {name=Npdnn2 model=nmos_lvt l=20n nfin=432}
C {lab_pin.sym} 1620 430 0 0 {name=l118 lab=nplate2}
C {lab_pin.sym} 1580 460 0 0 {name=l119 lab=bandp2}
C {lab_pin.sym} 1620 490 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1620 460 0 0 {name=l121 lab=vss}
T {carries three N capacitor currents} 1710 452 0 0 0.2 0.2 {}
C {capacitor.sym} 1600 580 0 0 {name=Cbandn2 value=\{cwire\}}
C {lab_pin.sym} 1600 550 0 0 {name=l122 lab=bandn2}
C {lab_pin.sym} 1600 610 0 0 {name=l123 lab=vss}
T {wire load} 1660 572 0 0 0.2 0.2 {}
C {capacitor.sym} 1800 580 0 0 {name=Cbandp2 value=\{cwire\}}
C {lab_pin.sym} 1800 550 0 0 {name=l124 lab=bandp2}
C {lab_pin.sym} 1800 610 0 0 {name=l125 lab=vss}
T {wire load} 1860 572 0 0 0.2 0.2 {}
T {Bit 3, weight 8} 840 -460 0 0 0.3 0.3 {}
C {pfet.sym} 900 -380 0 0 {name=Ninvp3 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 -410 0 0 {name=l126 lab=bandn3}
C {lab_pin.sym} 880 -380 0 0 {name=l127 lab=band3}
C {lab_pin.sym} 920 -350 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 920 -380 0 0 {name=l129 lab=vdd}
T {input inverter, light band line load} 1010 -388 0 0 0.2 0.2 {}
C {nfet.sym} 900 -260 0 0 {name=Ninvn3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 -290 0 0 {name=l130 lab=bandn3}
C {lab_pin.sym} 880 -260 0 0 {name=l131 lab=band3}
C {lab_pin.sym} 920 -230 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 920 -260 0 0 {name=l133 lab=vss}
T {input inverter} 1010 -268 0 0 0.2 0.2 {}
C {pfet.sym} 900 -140 0 0 {name=Nbufp3 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 -170 0 0 {name=l134 lab=bandp3}
C {lab_pin.sym} 880 -140 0 0 {name=l135 lab=bandn3}
C {lab_pin.sym} 920 -110 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 920 -140 0 0 {name=l137 lab=vdd}
T {restores the true polarity} 1010 -148 0 0 0.2 0.2 {}
C {nfet.sym} 900 -20 0 0 {name=Nbufn3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 920 -50 0 0 {name=l138 lab=bandp3}
C {lab_pin.sym} 880 -20 0 0 {name=l139 lab=bandn3}
C {lab_pin.sym} 920 10 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 920 -20 0 0 {name=l141 lab=vss}
T {restores the true polarity} 1010 -28 0 0 0.2 0.2 {}
C {pfet.sym} 900 100 0 0 {name=Npupp3 model=pmos_lvt l=20n nfin=1344}
C {lab_pin.sym} 920 70 0 0 {name=l142 lab=pplate3}
C {lab_pin.sym} 880 100 0 0 {name=l143 lab=bandn3}
C {lab_pin.sym} 920 130 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l145 lab=vdd}
T {carries three P capacitor currents} 1010 92 0 0 0.2 0.2 {}
C {nfet.sym} 900 220 0 0 {name=Npdnp3 model=nmos_lvt l=20n nfin=192}
C {lab_pin.sym} 920 190 0 0 {name=l146 lab=pplate3}
C {lab_pin.sym} 880 220 0 0 {name=l147 lab=bandn3}
C {lab_pin.sym} 920 250 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l149 lab=vss}
T {holds the P plates low, no current} 1010 212 0 0 0.2 0.2 {}
C {pfet.sym} 900 340 0 0 {name=Npupn3 model=pmos_lvt l=20n nfin=192}
C {lab_pin.sym} 920 310 0 0 {name=l150 lab=nplate3}
C {lab_pin.sym} 880 340 0 0 {name=l151 lab=bandp3}
C {lab_pin.sym} 920 370 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 920 340 0 0 {name=l153 lab=vdd}
T {holds the N plates high, no current} 1010 332 0 0 0.2 0.2 {}
C {nfet.sym} 900 460 0 0 {name=Npdnn3 model=nmos_lvt l=20n nfin=864}
C {lab_pin.sym} 920 430 0 0 {name=l154 lab=nplate3}
C {lab_pin.sym} 880 460 0 0 {name=l155 lab=bandp3}
C {lab_pin.sym} 920 490 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 920 460 0 0 {name=l157 lab=vss}
T {carries three N capacitor currents} 1010 452 0 0 0.2 0.2 {}
C {capacitor.sym} 900 580 0 0 {name=Cbandn3 value=\{cwire\}}
C {lab_pin.sym} 900 550 0 0 {name=l158 lab=bandn3}
C {lab_pin.sym} 900 610 0 0 {name=l159 lab=vss}
T {wire load} 960 572 0 0 0.2 0.2 {}
C {capacitor.sym} 1100 580 0 0 {name=Cbandp3 value=\{cwire\}}
C {lab_pin.sym} 1100 550 0 0 {name=l160 lab=bandp3}
C {lab_pin.sym} 1100 610 0 0 {name=l161 lab=vss}
T {wire load} 1160 572 0 0 0.2 0.2 {}
T {Bit 4, weight 16} 140 -460 0 0 0.3 0.3 {}
C {pfet.sym} 200 -380 0 0 {name=Ninvp4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 220 -410 0 0 {name=l162 lab=bandn4}
C {lab_pin.sym} 180 -380 0 0 {name=l163 lab=band4}
C {lab_pin.sym} 220 -350 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 220 -380 0 0 {name=l165 lab=vdd}
T {input inverter, light band line load} 310 -388 0 0 0.2 0.2 {}
C {nfet.sym} 200 -260 0 0 {name=Ninvn4 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 220 -290 0 0 {name=l166 lab=bandn4}
C {lab_pin.sym} 180 -260 0 0 {name=l167 lab=band4}
C {lab_pin.sym} 220 -230 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 220 -260 0 0 {name=l169 lab=vss}
T {input inverter} 310 -268 0 0 0.2 0.2 {}
C {pfet.sym} 200 -140 0 0 {name=Nbufp4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 220 -170 0 0 {name=l170 lab=bandp4}
C {lab_pin.sym} 180 -140 0 0 {name=l171 lab=bandn4}
C {lab_pin.sym} 220 -110 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 220 -140 0 0 {name=l173 lab=vdd}
T {restores the true polarity} 310 -148 0 0 0.2 0.2 {}
C {nfet.sym} 200 -20 0 0 {name=Nbufn4 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 220 -50 0 0 {name=l174 lab=bandp4}
C {lab_pin.sym} 180 -20 0 0 {name=l175 lab=bandn4}
C {lab_pin.sym} 220 10 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 220 -20 0 0 {name=l177 lab=vss}
T {restores the true polarity} 310 -28 0 0 0.2 0.2 {}
C {pfet.sym} 200 100 0 0 {name=Npupp4 model=pmos_lvt l=20n nfin=2688}
C {lab_pin.sym} 220 70 0 0 {name=l178 lab=pplate4}
C {lab_pin.sym} 180 100 0 0 {name=l179 lab=bandn4}
C {lab_pin.sym} 220 130 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l181 lab=vdd}
T {carries three P capacitor currents} 310 92 0 0 0.2 0.2 {}
C {nfet.sym} 200 220 0 0 {name=Npdnp4 model=nmos_lvt l=20n nfin=384}
C {lab_pin.sym} 220 190 0 0 {name=l182 lab=pplate4}
C {lab_pin.sym} 180 220 0 0 {name=l183 lab=bandn4}
C {lab_pin.sym} 220 250 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 220 220 0 0 {name=l185 lab=vss}
T {holds the P plates low, no current} 310 212 0 0 0.2 0.2 {}
C {pfet.sym} 200 340 0 0 {name=Npupn4 model=pmos_lvt l=20n nfin=384}
C {lab_pin.sym} 220 310 0 0 {name=l186 lab=nplate4}
C {lab_pin.sym} 180 340 0 0 {name=l187 lab=bandp4}
C {lab_pin.sym} 220 370 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=l189 lab=vdd}
T {holds the N plates high, no current} 310 332 0 0 0.2 0.2 {}
C {nfet.sym} 200 460 0 0 {name=Npdnn4 model=nmos_lvt l=20n nfin=1728}
C {lab_pin.sym} 220 430 0 0 {name=l190 lab=nplate4}
C {lab_pin.sym} 180 460 0 0 {name=l191 lab=bandp4}
C {lab_pin.sym} 220 490 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 220 460 0 0 {name=l193 lab=vss}
T {carries three N capacitor currents} 310 452 0 0 0.2 0.2 {}
C {capacitor.sym} 200 580 0 0 {name=Cbandn4 value=\{cwire\}}
C {lab_pin.sym} 200 550 0 0 {name=l194 lab=bandn4}
C {lab_pin.sym} 200 610 0 0 {name=l195 lab=vss}
T {wire load} 260 572 0 0 0.2 0.2 {}
C {capacitor.sym} 400 580 0 0 {name=Cbandp4 value=\{cwire\}}
C {lab_pin.sym} 400 550 0 0 {name=l196 lab=bandp4}
C {lab_pin.sym} 400 610 0 0 {name=l197 lab=vss}
T {wire load} 460 572 0 0 0.2 0.2 {}
