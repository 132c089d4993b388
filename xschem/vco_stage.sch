v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
vco_stage.sch            starved ring stage with tap inverter
================================================================} -420 -520 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -380 0 0 {name=p1 lab=in}
C {opin.sym} -380 -340 0 0 {name=p2 lab=out}
C {opin.sym} -380 -300 0 0 {name=p3 lab=tap}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -380 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p6 lab=vss}
T {Starved inverter} -60 -300 0 0 0.3 0.3 {}
C {pfet.sym} 0 -220 0 0 {name=Np model=pmos_lvt l=40n nfin=960}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=out}
C {lab_pin.sym} -20 -220 0 0 {name=l8 lab=in}
C {lab_pin.sym} 20 -190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -220 0 0 {name=l10 lab=vdd}
T {twice minimum L against flicker noise, width sets ring power} 110 -228 0 0 0.2 0.2 {}
C {nfet.sym} 0 -100 0 0 {name=Nn model=nmos_lvt l=40n nfin=960}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=foot}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=vss}
T {as wide as Np, the footers set the fall} 110 -108 0 0 0.2 0.2 {}
T {Footers} -60 -20 0 0 0.3 0.3 {}
C {nfet.sym} 0 60 0 0 {name=Nc model=nmos_lvt l=40n nfin=520}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=foot}
C {lab_pin.sym} -20 60 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l18 lab=vss}
T {coarse current from vdd, starves lightly} 110 52 0 0 0.2 0.2 {}
C {nfet.sym} 0 180 0 0 {name=Nf model=nmos_lvt l=40n nfin=430}
C {lab_pin.sym} 20 150 0 0 {name=l19 lab=foot}
C {lab_pin.sym} -20 180 0 0 {name=l20 lab=vctrl}
C {lab_pin.sym} 20 210 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=l22 lab=vss}
T {fine current, its width sets Kv/f} 110 172 0 0 0.2 0.2 {}
C {capacitor.sym} 20 300 0 0 {name=Cfoot value=\{cwire\}}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=foot}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=vss}
T {wire load} 80 292 0 0 0.2 0.2 {}
T {Tap inverter} 840 -300 0 0 0.3 0.3 {}
C {pfet.sym} 900 -220 0 0 {name=Ntp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -250 0 0 {name=l25 lab=tap}
C {lab_pin.sym} 880 -220 0 0 {name=l26 lab=out}
C {lab_pin.sym} 920 -190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -220 0 0 {name=l28 lab=vdd}
T {small, light and equal load on each ring node} 1010 -228 0 0 0.2 0.2 {}
C {nfet.sym} 900 -100 0 0 {name=Ntn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=tap}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=out}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=vss}
T {drives the buffer and divider inputs} 1010 -108 0 0 0.2 0.2 {}
