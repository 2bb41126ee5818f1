v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: reference receiver, two CMOS inverters (non-inverting). The input is a 0..vdd square from
a 50 Ohm source with 50 ps edges: the first stage is small (about 5 fF at the pad, high impedance),
the second drives the PFD ref input and a TSPC clock (about 40 fF) with sharp rail-to-rail edges.
PMOS about 2.5x NMOS for a threshold near vdd/2. Power is CV^2f, tens of uW at 247 MHz.} -400 -560 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -400 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -370 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input stage, 2.5u: threshold near vdd/2 with MN1; ~4 fF gate load on the 50 Ohm line} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input stage, 1u} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage, 3x the first (fan-out ~3 into ~40 fF): ~20 ps edges} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage, 3u in 3 fingers} 340 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l13 lab=out}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=x}
C {lab_pin.sym} 320 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l16 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 940 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 940 -400 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=lw1 lab=in}
C {lab_pin.sym} 940 -370 0 0 {name=lw2 lab=vss}
T {in: 10 um, edge to the first inverter; 1 fF} 960 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 -300 0 0 {name=CW2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=lw3 lab=out}
C {lab_pin.sym} 940 -270 0 0 {name=lw4 lab=vss}
T {out: 15 um, to the edge; 1.5 fF} 960 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 -200 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 940 -230 0 0 {name=lw5 lab=x}
C {lab_pin.sym} 940 -170 0 0 {name=lw6 lab=vss}
T {x: 5 um, between the inverters; 0.5 fF} 960 -210 0 0 0.15 0.15 {}
