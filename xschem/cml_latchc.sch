v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latchc: the CML D-latch of cml_latch (same loads, pairs, clock switches and tail, so its clock inputs
load the ILFD exactly as cml_latch does), with its clear state chosen by a static input c: rstb = 0 pulls qp
low when c = 0 (clear to 0) and qn low when c = 1 (clear to 1). The divider's wake code sets c (Radtank design
review, T5): the chain's clear state places the release's first fb edge in half-ILFD-period steps.
Transparent while ckp > ckn (qp follows dp), holding while ckn > ckp. The two clear devices are the same
size on qp and qn, so the outputs carry equal loads whatever c is.} -400 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=ckn}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=rstb}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=c}
C {opin.sym} -250 -520 0 0 {name=p7 lab=qp}
C {opin.sym} -250 -490 0 0 {name=p8 lab=qn}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 -430 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, about 520 Ohm (1.85 sq + contacts): 0.45 V swing at 0.9 mA; as cml_latch} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data pair, 24u, as cml_latch: the tail node sits high and the off clock switch is cut} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=sd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data pair, as M1} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=sd}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold pair, 24u as the data pair: gm*R about 2.5, regenerates within a half-period} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=sh}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold pair, as M3} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=sh}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch to the data pair, 16u as cml_latch: the ILFD sees the same gate} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=sd}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch to the hold pair, as M5} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=sh}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, k = 10 of the vbn diode: 1 mA} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cb = not c; static (the wake code), minimum size} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=c}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=cb}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP8} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=cb}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=c}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP9a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {r0 = not (rstb or c): clear to 0; 2u series pull-ups, the release edge is the 0.5u pull-down as cml_latch's inverter} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=r0_x}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP9b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up of r0; 2u as MP9a} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=r0_x}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=c}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=r0}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN9a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of r0; 0.5u: the release edge, as cml_latch's inverter} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l49 lab=r0}
C {lab_pin.sym} 1780 300 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 1820 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN9b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of r0; 0.5u as MN9a} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l53 lab=r0}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=c}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP10a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {r1 = not (rstb or cb): clear to 1; as the r0 gate} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l58 lab=rstb}
C {lab_pin.sym} 320 630 0 0 {name=l59 lab=r1_x}
C {lab_pin.sym} 320 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP10b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up of r1; 2u as MP9a} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=r1_x}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=cb}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN10a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of r1; 0.5u as MN9a} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l65 lab=r1}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=rstb}
C {lab_pin.sym} 920 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN10b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of r1; 0.5u as MN9a} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=r1}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=cb}
C {lab_pin.sym} 1220 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear to 0, 4u as cml_latch: about 150 Ohm against the 520 Ohm load, qp near 0.25 V} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l73 lab=qp}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=r0}
C {lab_pin.sym} 1520 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear to 1: as M11 on qn} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l77 lab=qn}
C {lab_pin.sym} 1780 600 0 0 {name=l78 lab=r1}
C {lab_pin.sym} 1820 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l80 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l81 lab=ckn}
C {lab_pin.sym} 2440 -710 0 0 {name=l82 lab=vss}
T {ckn: 10 um, clock gate; 1 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l83 lab=ckp}
C {lab_pin.sym} 2440 -610 0 0 {name=l84 lab=vss}
T {ckp: 10 um, clock gate; 1 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 2440 -510 0 0 {name=l86 lab=vss}
T {dn: 10 um, data gate; 1 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l87 lab=dp}
C {lab_pin.sym} 2440 -410 0 0 {name=l88 lab=vss}
T {dp: 10 um, data gate; 1 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l89 lab=qn}
C {lab_pin.sym} 2440 -310 0 0 {name=l90 lab=vss}
T {qn: 40 um, as qp; 4 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l91 lab=qp}
C {lab_pin.sym} 2440 -210 0 0 {name=l92 lab=vss}
T {qp: 40 um, load, pairs and clear device, with the run to the next stage; 4 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l93 lab=rstb}
C {lab_pin.sym} 2440 -110 0 0 {name=l94 lab=vss}
T {rstb: 10 um, edge to both clear gates; 1 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l95 lab=r0}
C {lab_pin.sym} 2440 -10 0 0 {name=l96 lab=vss}
T {r0: 6 um, gate to M11; 0.6 fF} 2460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CW9 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l97 lab=r1}
C {lab_pin.sym} 2440 90 0 0 {name=l98 lab=vss}
T {r1: 6 um, gate to M12; 0.6 fF} 2460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 160 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 130 0 0 {name=l99 lab=c}
C {lab_pin.sym} 2440 190 0 0 {name=l100 lab=vss}
T {c: 10 um, edge to the gates; 1 fF} 2460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 260 0 0 {name=CW11 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 230 0 0 {name=l101 lab=cb}
C {lab_pin.sym} 2440 290 0 0 {name=l102 lab=vss}
T {cb: 6 um; 0.6 fF} 2460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 360 0 0 {name=CW12 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l103 lab=sd}
C {lab_pin.sym} 2440 390 0 0 {name=l104 lab=vss}
T {sd: 8 um, data pair sources; 0.8 fF} 2460 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 460 0 0 {name=CW13 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 430 0 0 {name=l105 lab=sh}
C {lab_pin.sym} 2440 490 0 0 {name=l106 lab=vss}
T {sh: 8 um, hold pair sources; 0.8 fF} 2460 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 560 0 0 {name=CW14 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 530 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 2440 590 0 0 {name=l108 lab=vss}
T {tail: 8 um, clock pair to the tail; 0.8 fF} 2460 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 660 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 630 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 2440 690 0 0 {name=l110 lab=vss}
T {vbn: 10 um, edge to the tail gate; 1 fF} 2460 650 0 0 0.15 0.15 {}
