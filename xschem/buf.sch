v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
buf.sch             tapered output buffer into the tile clock
================================================================} -420 -420 0 0 0.4 0.4 {}
T {Ports
---------} -380 -80 0 0 0.35 0.35 {}
C {ipin.sym} -340 0 0 0 {name=p1 lab=in}
C {opin.sym} -340 40 0 0 {name=p2 lab=out}
C {iopin.sym} -340 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -340 120 0 0 {name=p4 lab=vss}
T {Stage 1
-----------} 60 -50 0 0 0.35 0.35 {}
C {pfet.sym} 120 60 2 1 {name=Nbuf1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 100 60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 140 90 0 1 {name=l3 lab=mid1}
N 140 60 260 60 {}
C {lab_pin.sym} 260 60 0 1 {name=l4 lab=vdd}
T {two fins, the ring tap sees a light load} 60 106 0 0 0.2 0.2 {}
C {nfet.sym} 120 250 0 0 {name=Nbuf1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 100 250 0 0 {name=l5 lab=in}
C {lab_pin.sym} 140 220 0 1 {name=l6 lab=mid1}
C {lab_pin.sym} 140 280 0 1 {name=l7 lab=vss}
N 140 250 260 250 {}
C {lab_pin.sym} 260 250 0 1 {name=l8 lab=vss}
T {equal to the pull-up, keeps the duty near 50%} 60 296 0 0 0.2 0.2 {}
T {Stage 2
-----------} 480 -50 0 0 0.35 0.35 {}
C {pfet.sym} 540 60 2 1 {name=Nbuf2_p model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 520 60 0 0 {name=l9 lab=mid1}
C {lab_pin.sym} 560 30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 560 90 0 1 {name=l11 lab=mid2}
N 560 60 680 60 {}
C {lab_pin.sym} 680 60 0 1 {name=l12 lab=vdd}
T {taper of about 3.5} 480 106 0 0 0.2 0.2 {}
C {nfet.sym} 540 250 0 0 {name=Nbuf2_n model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 520 250 0 0 {name=l13 lab=mid1}
C {lab_pin.sym} 560 220 0 1 {name=l14 lab=mid2}
C {lab_pin.sym} 560 280 0 1 {name=l15 lab=vss}
N 560 250 680 250 {}
C {lab_pin.sym} 680 250 0 1 {name=l16 lab=vss}
T {taper of about 3.5} 480 296 0 0 0.2 0.2 {}
T {Stage 3
-----------} 900 -50 0 0 0.35 0.35 {}
C {pfet.sym} 960 60 2 1 {name=Nbuf3_p model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 940 60 0 0 {name=l17 lab=mid2}
C {lab_pin.sym} 980 30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 980 90 0 1 {name=l19 lab=mid3}
N 980 60 1100 60 {}
C {lab_pin.sym} 1100 60 0 1 {name=l20 lab=vdd}
T {taper of about 3.5} 900 106 0 0 0.2 0.2 {}
C {nfet.sym} 960 250 0 0 {name=Nbuf3_n model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 940 250 0 0 {name=l21 lab=mid2}
C {lab_pin.sym} 980 220 0 1 {name=l22 lab=mid3}
C {lab_pin.sym} 980 280 0 1 {name=l23 lab=vss}
N 980 250 1100 250 {}
C {lab_pin.sym} 1100 250 0 1 {name=l24 lab=vss}
T {taper of about 3.5} 900 296 0 0 0.2 0.2 {}
T {Stage 4
-----------} 1320 -50 0 0 0.35 0.35 {}
C {pfet.sym} 1380 60 2 1 {name=Nbuf4_p model=pmos_lvt l=20n nfin=84}
C {lab_pin.sym} 1360 60 0 0 {name=l25 lab=mid3}
C {lab_pin.sym} 1400 30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1400 90 0 1 {name=l27 lab=out}
N 1400 60 1520 60 {}
C {lab_pin.sym} 1520 60 0 1 {name=l28 lab=vdd}
T {fanout of 5 into the 50 fF tile load} 1320 106 0 0 0.2 0.2 {}
C {nfet.sym} 1380 250 0 0 {name=Nbuf4_n model=nmos_lvt l=20n nfin=84}
C {lab_pin.sym} 1360 250 0 0 {name=l29 lab=mid3}
C {lab_pin.sym} 1400 220 0 1 {name=l30 lab=out}
C {lab_pin.sym} 1400 280 0 1 {name=l31 lab=vss}
N 1400 250 1520 250 {}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=vss}
T {fanout of 5 into the 50 fF tile load} 1320 296 0 0 0.2 0.2 {}
T {Wire loads
--------------} 60 510 0 0 0.35 0.35 {}
C {capacitor.sym} 120 620 0 0 {name=Cw_mid1 value=\{cwire\}}
C {lab_pin.sym} 120 590 0 1 {name=l33 lab=mid1}
C {lab_pin.sym} 120 650 0 1 {name=l34 lab=vss}
C {capacitor.sym} 320 620 0 0 {name=Cw_mid2 value=\{cwire\}}
C {lab_pin.sym} 320 590 0 1 {name=l35 lab=mid2}
C {lab_pin.sym} 320 650 0 1 {name=l36 lab=vss}
C {capacitor.sym} 520 620 0 0 {name=Cw_mid3 value=\{cwire\}}
C {lab_pin.sym} 520 590 0 1 {name=l37 lab=mid3}
C {lab_pin.sym} 520 650 0 1 {name=l38 lab=vss}
T {one \{cwire\} on every local net} 60 680 0 0 0.2 0.2 {}
