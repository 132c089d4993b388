v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cml2cmos.sch              CML to rail-to-rail converter
============================================================} -40 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -140 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
T {pseudo-differential mirror} 240 -90 0 0 0.3 0.3 {}
L 4 240 -66 540 -66 {}
C {nfet.sym} 300 0 0 0 {name=Ninp model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=mirror}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
N 320 0 430 0 {lab=vss}
C {lab_pin.sym} 430 0 0 1 {name=l4 lab=vss}
T {four fins: 3.8:1 current between CML high and low} 240 44 0 0 0.2 0.2 {}
C {nfet.sym} 300 170 0 0 {name=Ninn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 320 140 0 1 {name=l6 lab=amp}
C {lab_pin.sym} 320 200 0 1 {name=l7 lab=vss}
N 320 170 430 170 {lab=vss}
C {lab_pin.sym} 430 170 0 1 {name=l8 lab=vss}
T {matches the other input} 240 214 0 0 0.2 0.2 {}
C {pfet.sym} 300 340 0 0 {name=Nmirror model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 340 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 320 310 0 1 {name=l10 lab=mirror}
C {lab_pin.sym} 320 370 0 1 {name=l11 lab=vdd}
N 320 340 430 340 {lab=vdd}
C {lab_pin.sym} 430 340 0 1 {name=l12 lab=vdd}
T {four fins carry the high-side current} 240 384 0 0 0.2 0.2 {}
C {pfet.sym} 300 510 0 0 {name=Nmirrorout model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 510 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 320 480 0 1 {name=l14 lab=amp}
C {lab_pin.sym} 320 540 0 1 {name=l15 lab=vdd}
N 320 510 430 510 {lab=vdd}
C {lab_pin.sym} 430 510 0 1 {name=l16 lab=vdd}
T {unity mirror} 240 554 0 0 0.2 0.2 {}
T {output buffer} 700 -90 0 0 0.3 0.3 {}
L 4 700 -66 1000 -66 {}
C {pfet.sym} 760 0 0 0 {name=Nbufp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 0 0 0 {name=l17 lab=amp}
C {lab_pin.sym} 780 -30 0 1 {name=l18 lab=ampb}
C {lab_pin.sym} 780 30 0 1 {name=l19 lab=vdd}
N 780 0 890 0 {lab=vdd}
C {lab_pin.sym} 890 0 0 1 {name=l20 lab=vdd}
T {two fins, light load on the mirror} 700 44 0 0 0.2 0.2 {}
C {nfet.sym} 760 170 0 0 {name=Nbufn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 170 0 0 {name=l21 lab=amp}
C {lab_pin.sym} 780 140 0 1 {name=l22 lab=ampb}
C {lab_pin.sym} 780 200 0 1 {name=l23 lab=vss}
N 780 170 890 170 {lab=vss}
C {lab_pin.sym} 890 170 0 1 {name=l24 lab=vss}
T {two fins} 700 214 0 0 0.2 0.2 {}
C {pfet.sym} 760 340 0 0 {name=Noutp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 340 0 0 {name=l25 lab=ampb}
C {lab_pin.sym} 780 310 0 1 {name=l26 lab=out}
C {lab_pin.sym} 780 370 0 1 {name=l27 lab=vdd}
N 780 340 890 340 {lab=vdd}
C {lab_pin.sym} 890 340 0 1 {name=l28 lab=vdd}
T {four fins drive the next cell clock} 700 384 0 0 0.2 0.2 {}
C {nfet.sym} 760 510 0 0 {name=Noutn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 510 0 0 {name=l29 lab=ampb}
C {lab_pin.sym} 780 480 0 1 {name=l30 lab=out}
C {lab_pin.sym} 780 540 0 1 {name=l31 lab=vss}
N 780 510 890 510 {lab=vss}
C {lab_pin.sym} 890 510 0 1 {name=l32 lab=vss}
T {four fins} 700 554 0 0 0.2 0.2 {}
T {wire loads} 240 810 0 0 0.3 0.3 {}
L 4 240 834 540 834 {}
T {one cwire per local net stands in for the wiring} 560 816 0 0 0.2 0.2 {}
C {capacitor.sym} 300 900 0 0 {name=Cw_mirror value=\{cwire\}}
C {lab_pin.sym} 300 870 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 300 930 0 1 {name=l34 lab=vss}
C {capacitor.sym} 460 900 0 0 {name=Cw_amp value=\{cwire\}}
C {lab_pin.sym} 460 870 0 1 {name=l35 lab=amp}
C {lab_pin.sym} 460 930 0 1 {name=l36 lab=vss}
C {capacitor.sym} 620 900 0 0 {name=Cw_ampb value=\{cwire\}}
C {lab_pin.sym} 620 870 0 1 {name=l37 lab=ampb}
C {lab_pin.sym} 620 930 0 1 {name=l38 lab=vss}
C {capacitor.sym} 780 900 0 0 {name=Cw_out value=\{cwire\}}
C {lab_pin.sym} 780 870 0 1 {name=l39 lab=out}
C {lab_pin.sym} 780 930 0 1 {name=l40 lab=vss}
