v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
vco_bank.sch             binary MOS-capacitor band bank
================================================================} -420 -520 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=ring}
C {ipin.sym} -380 -340 0 0 {name=p2 lab=pplate4}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=pplate3}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=pplate2}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=pplate1}
C {ipin.sym} -380 -180 0 0 {name=p6 lab=pplate0}
C {ipin.sym} -380 -140 0 0 {name=p7 lab=nplate4}
C {ipin.sym} -380 -100 0 0 {name=p8 lab=nplate3}
C {ipin.sym} -380 -60 0 0 {name=p9 lab=nplate2}
C {ipin.sym} -380 -20 0 0 {name=p10 lab=nplate1}
C {ipin.sym} -380 20 0 0 {name=p11 lab=nplate0}
C {iopin.sym} -380 60 0 0 {name=p12 lab=vdd}
C {iopin.sym} -380 100 0 0 {name=p13 lab=vss}
T {Fixed load} -60 220 0 0 0.3 0.3 {}
C {nfet.sym} 0 300 0 0 {name=Nfixn model=nmos_lvt l=150n nfin=380}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=ring}
C {lab_pin.sym} 20 330 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l17 lab=vss}
T {fixed MOS load, sets the top band} 110 292 0 0 0.2 0.2 {}
C {pfet.sym} 0 420 0 0 {name=Nfixp model=pmos_lvt l=150n nfin=380}
C {lab_pin.sym} 20 390 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=l19 lab=ring}
C {lab_pin.sym} 20 450 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l21 lab=vdd}
T {P half of the fixed load} 110 412 0 0 0.2 0.2 {}
T {Bit 0, weight 1} 2780 -460 0 0 0.3 0.3 {}
C {pfet.sym} 2840 -380 0 0 {name=Npcap0 model=pmos_lvt l=150n nfin=104}
C {lab_pin.sym} 2860 -410 0 0 {name=l22 lab=pplate0}
C {lab_pin.sym} 2820 -380 0 0 {name=l23 lab=ring}
C {lab_pin.sym} 2860 -350 0 0 {name=l24 lab=pplate0}
C {lab_pin.sym} 2860 -380 0 0 {name=l25 lab=vdd}
T {P capacitor, 1 x 104 fins} 2950 -388 0 0 0.2 0.2 {}
C {nfet.sym} 2840 -260 0 0 {name=Nncap0 model=nmos_lvt l=150n nfin=65}
C {lab_pin.sym} 2860 -290 0 0 {name=l26 lab=nplate0}
C {lab_pin.sym} 2820 -260 0 0 {name=l27 lab=ring}
C {lab_pin.sym} 2860 -230 0 0 {name=l28 lab=nplate0}
C {lab_pin.sym} 2860 -260 0 0 {name=l29 lab=vss}
T {N capacitor, 1 x 65 fins} 2950 -268 0 0 0.2 0.2 {}
T {Bit 1, weight 2} 2220 -460 0 0 0.3 0.3 {}
C {pfet.sym} 2280 -380 0 0 {name=Npcap1 model=pmos_lvt l=150n nfin=208}
C {lab_pin.sym} 2300 -410 0 0 {name=l30 lab=pplate1}
C {lab_pin.sym} 2260 -380 0 0 {name=l31 lab=ring}
C {lab_pin.sym} 2300 -350 0 0 {name=l32 lab=pplate1}
C {lab_pin.sym} 2300 -380 0 0 {name=l33 lab=vdd}
T {P capacitor, 2 x 104 fins} 2390 -388 0 0 0.2 0.2 {}
C {nfet.sym} 2280 -260 0 0 {name=Nncap1 model=nmos_lvt l=150n nfin=130}
C {lab_pin.sym} 2300 -290 0 0 {name=l34 lab=nplate1}
C {lab_pin.sym} 2260 -260 0 0 {name=l35 lab=ring}
C {lab_pin.sym} 2300 -230 0 0 {name=l36 lab=nplate1}
C {lab_pin.sym} 2300 -260 0 0 {name=l37 lab=vss}
T {N capacitor, 2 x 65 fins} 2390 -268 0 0 0.2 0.2 {}
T {Bit 2, weight 4} 1660 -460 0 0 0.3 0.3 {}
C {pfet.sym} 1720 -380 0 0 {name=Npcap2 model=pmos_lvt l=150n nfin=416}
C {lab_pin.sym} 1740 -410 0 0 {name=l38 lab=pplate2}
C {lab_pin.sym} 1700 -380 0 0 {name=l39 lab=ring}
C {lab_pin.sym} 1740 -350 0 0 {name=l40 lab=pplate2}
C {lab_pin.sym} 1740 -380 0 0 {name=l41 lab=vdd}
T {P capacitor, 4 x 104 fins} 1830 -388 0 0 0.2 0.2 {}
C {nfet.sym} 1720 -260 0 0 {name=Nncap2 model=nmos_lvt l=150n nfin=260}
C {lab_pin.sym} 1740 -290 0 0 {name=l42 lab=nplate2}
C {lab_pin.sym} 1700 -260 0 0 {name=l43 lab=ring}
C {lab_pin.sym} 1740 -230 0 0 {name=l44 lab=nplate2}
C {lab_pin.sym} 1740 -260 0 0 {name=l45 lab=vss}
T {N capacitor, 4 x 65 fins} 1830 -268 0 0 0.2 0.2 {}
T {Bit 3, weight 8} 1100 -460 0 0 0.3 0.3 {}
C {pfet.sym} 1160 -380 0 0 {name=Npcap3 model=pmos_lvt l=150n nfin=832}
C {lab_pin.sym} 1180 -410 0 0 {name=l46 lab=pplate3}
C {lab_pin.sym} 1140 -380 0 0 {name=l47 lab=ring}
C {lab_pin.sym} 1180 -350 0 0 {name=l48 lab=pplate3}
C {lab_pin.sym} 1180 -380 0 0 {name=l49 lab=vdd}
T {P capacitor, 8 x 104 fins} 1270 -388 0 0 0.2 0.2 {}
C {nfet.sym} 1160 -260 0 0 {name=Nncap3 model=nmos_lvt l=150n nfin=520}
C {lab_pin.sym} 1180 -290 0 0 {name=l50 lab=nplate3}
C {lab_pin.sym} 1140 -260 0 0 {name=l51 lab=ring}
C {lab_pin.sym} 1180 -230 0 0 {name=l52 lab=nplate3}
C {lab_pin.sym} 1180 -260 0 0 {name=l53 lab=vss}
T {N capacitor, 8 x 65 fins} 1270 -268 0 0 0.2 0.2 {}
T {Bit 4, weight 16} 540 -460 0 0 0.3 0.3 {}
C {pfet.sym} 600 -380 0 0 {name=Npcap4 model=pmos_lvt l=150n nfin=1664}
C {lab_pin.sym} 620 -410 0 0 {name=l54 lab=pplate4}
C {lab_pin.sym} 580 -380 0 0 {name=l55 lab=ring}
C {lab_pin.sym} 620 -350 0 0 {name=l56 lab=pplate4}
C {lab_pin.sym} 620 -380 0 0 {name=l57 lab=vdd}
T {P capacitor, 16 x 104 fins} 710 -388 0 0 0.2 0.2 {}
C {nfet.sym} 600 -260 0 0 {name=Nncap4 model=nmos_lvt l=150n nfin=1040}
C {lab_pin.sym} 620 -290 0 0 {name=l58 lab=nplate4}
C {lab_pin.sym} 580 -260 0 0 {name=l59 lab=ring}
C {lab_pin.sym} 620 -230 0 0 {name=l60 lab=nplate4}
C {lab_pin.sym} 620 -260 0 0 {name=l61 lab=vss}
T {N capacitor, 16 x 65 fins} 710 -268 0 0 0.2 0.2 {}
T {L of 150n makes channel charge dwarf the overlap charge left when a plate is off} 600 -160 0 0 0.25 0.25 {}
