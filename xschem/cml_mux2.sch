v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_mux2: CML 2:1 selector, q = a while s = 0, q = b while s = 1 (s, sb static: the wake code).
Two differential pairs on shared rppd loads, each on its own switch to one tail from vbn; the idle pair's
switch is off, so it carries nothing. Sized as a cml_latch's output stage (520 Ohm, 0.9 mA): its output
levels (common mode about vdd - 0.23 V, 0.45 V a side) clock the next CML divider as a latch's would.
It chooses between the first CML divider's master and slave outputs (quadrature, half an ILFD period
apart). Both pairs are the same, so a and b see equal loads and the two paths equal delays.} -400 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=an}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=s}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=sb}
C {opin.sym} -250 -520 0 0 {name=p7 lab=qp}
C {opin.sym} -250 -490 0 0 {name=p8 lab=qn}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 -430 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, about 520 Ohm as a cml_latch's: 0.45 V swing at 0.9 mA, tau with about 60 fF is 31 ps at 2.1 GHz} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a pair, 16u: the 0.45 V a side of a latch output switches 0.9 mA fully} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=sa}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a pair, as M1} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=an}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=sa}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b pair, as M1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=sbn}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b pair, as M1} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=sbn}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a switch, on while s = 0; 16u: tens of mV at 0.9 mA, gate at vdd} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=sa}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b switch, on while s = 1; as M5} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=sbn}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=s}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, k = 10 of the vbn diode: 1 mA, as a latch's} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l33 lab=ap}
C {lab_pin.sym} 2440 -710 0 0 {name=l34 lab=vss}
T {ap: 10 um, gate; 1 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l35 lab=an}
C {lab_pin.sym} 2440 -610 0 0 {name=l36 lab=vss}
T {an: 10 um, gate; 1 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l37 lab=bp}
C {lab_pin.sym} 2440 -510 0 0 {name=l38 lab=vss}
T {bp: 10 um, gate; 1 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l39 lab=bn}
C {lab_pin.sym} 2440 -410 0 0 {name=l40 lab=vss}
T {bn: 10 um, gate; 1 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l41 lab=qp}
C {lab_pin.sym} 2440 -310 0 0 {name=l42 lab=vss}
T {qp: 40 um, loads, pairs and the run to the next divider's clock; 4 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l43 lab=qn}
C {lab_pin.sym} 2440 -210 0 0 {name=l44 lab=vss}
T {qn: 40 um, as qp; 4 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l45 lab=sa}
C {lab_pin.sym} 2440 -110 0 0 {name=l46 lab=vss}
T {sa: 8 um, pair sources; 0.8 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l47 lab=sbn}
C {lab_pin.sym} 2440 -10 0 0 {name=l48 lab=vss}
T {sbn: 8 um, pair sources; 0.8 fF} 2460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CW9 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 2440 90 0 0 {name=l50 lab=vss}
T {tail: 8 um, switches to tail; 0.8 fF} 2460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 160 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 130 0 0 {name=l51 lab=s}
C {lab_pin.sym} 2440 190 0 0 {name=l52 lab=vss}
T {s: 10 um; 1 fF} 2460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 260 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 230 0 0 {name=l53 lab=sb}
C {lab_pin.sym} 2440 290 0 0 {name=l54 lab=vss}
T {sb: 10 um; 1 fF} 2460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 360 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 2440 390 0 0 {name=l56 lab=vss}
T {vbn: 10 um, edge to the tail gate; 1 fF} 2460 350 0 0 0.15 0.15 {}
