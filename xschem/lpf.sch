v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lpf.sch                   loop filter with preset switches
============================================================} -700 -560 0 0 0.4 0.4 {}
T {Ports} -700 -420 0 0 0.35 0.35 {}
L 4 -700 -380 -400 -380 {}
C {iopin.sym} -560 -340 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -560 -300 0 0 {name=p2 lab=preset}
C {ipin.sym} -560 -260 0 0 {name=p3 lab=vset}
C {iopin.sym} -560 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -560 -180 0 0 {name=p5 lab=vss}
T {Filter} -700 -60 0 0 0.35 0.35 {}
L 4 -700 -20 660 -20 {}
C {resistor.sym} -560 90 0 0 {name=R1 value="\{8k*rfactor\}"}
C {lab_pin.sym} -560 60 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -560 120 0 0 {name=l2 lab=plate}
T {zero at 0.57 MHz with C1, fastest relock} -620 135 0 0 0.2 0.2 {}
C {capacitor.sym} -220 90 0 0 {name=C1 value="\{35p*cfactor\}"}
C {lab_pin.sym} -220 60 0 0 {name=l3 lab=plate}
C {lab_pin.sym} -220 120 0 0 {name=l4 lab=vss}
T {centres 3.2 to 4.8 MHz over the corners} -280 135 0 0 0.2 0.2 {}
C {capacitor.sym} 120 90 0 0 {name=C2 value="\{2.25p*cfactor\}"}
C {lab_pin.sym} 120 60 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 120 120 0 0 {name=l6 lab=vss}
T {ripple pole at 9.4 MHz} 60 135 0 0 0.2 0.2 {}
T {Preset switches} -700 360 0 0 0.35 0.35 {}
L 4 -700 400 660 400 {}
C {nfet.sym} -560 510 0 0 {name=Nplate_n model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} -540 480 0 1 {name=l7 lab=vset}
C {lab_pin.sym} -580 510 0 0 {name=l8 lab=preset}
C {lab_pin.sym} -540 540 0 1 {name=l9 lab=plate}
C {lab_pin.sym} -540 510 0 1 {name=l10 lab=vss}
T {120 fins, about 100 ohm at ss} -620 555 0 0 0.2 0.2 {}
C {pfet.sym} -220 510 0 0 {name=Nplate_p model=pmos_lvt l=20n nfin=120}
C {lab_pin.sym} -200 480 0 1 {name=l11 lab=vset}
C {lab_pin.sym} -240 510 0 0 {name=l12 lab=presetb}
C {lab_pin.sym} -200 540 0 1 {name=l13 lab=plate}
C {lab_pin.sym} -200 510 0 1 {name=l14 lab=vdd}
T {120 fins, about 100 ohm at ss} -280 555 0 0 0.2 0.2 {}
C {nfet.sym} 120 510 0 0 {name=Nvctrl_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 140 480 0 1 {name=l15 lab=vset}
C {lab_pin.sym} 100 510 0 0 {name=l16 lab=preset}
C {lab_pin.sym} 140 540 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 140 510 0 1 {name=l18 lab=vss}
T {16 fins settle C2 in a few ns} 60 555 0 0 0.2 0.2 {}
C {pfet.sym} 460 510 0 0 {name=Nvctrl_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 480 480 0 1 {name=l19 lab=vset}
C {lab_pin.sym} 440 510 0 0 {name=l20 lab=presetb}
C {lab_pin.sym} 480 540 0 1 {name=l21 lab=vctrl}
C {lab_pin.sym} 480 510 0 1 {name=l22 lab=vdd}
T {16 fins settle C2 in a few ns} 400 555 0 0 0.2 0.2 {}
T {Preset complement} -700 780 0 0 0.35 0.35 {}
L 4 -700 820 660 820 {}
C {pfet.sym} -560 930 0 0 {name=Ninv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 900 0 1 {name=l23 lab=presetb}
C {lab_pin.sym} -580 930 0 0 {name=l24 lab=preset}
C {lab_pin.sym} -540 960 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -540 930 0 1 {name=l26 lab=vdd}
T {two fins drive 136 gate fins} -620 975 0 0 0.2 0.2 {}
C {nfet.sym} -220 930 0 0 {name=Ninv_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 900 0 1 {name=l27 lab=presetb}
C {lab_pin.sym} -240 930 0 0 {name=l28 lab=preset}
C {lab_pin.sym} -200 960 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -200 930 0 1 {name=l30 lab=vss}
T {two fins drive 136 gate fins} -280 975 0 0 0.2 0.2 {}
T {Wire loads} -700 1200 0 0 0.35 0.35 {}
L 4 -700 1240 660 1240 {}
C {capacitor.sym} -560 1350 0 0 {name=Cw_presetb value="\{cwire\}"}
C {lab_pin.sym} -560 1320 0 0 {name=l31 lab=presetb}
C {lab_pin.sym} -560 1380 0 0 {name=l32 lab=vss}
T {wire load} -620 1395 0 0 0.2 0.2 {}
C {capacitor.sym} -390 1350 0 0 {name=Cw_plate value="\{cwire\}"}
C {lab_pin.sym} -390 1320 0 0 {name=l33 lab=plate}
C {lab_pin.sym} -390 1380 0 0 {name=l34 lab=vss}
T {wire load} -450 1395 0 0 0.2 0.2 {}
