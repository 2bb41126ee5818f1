v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wsamp: the wake trial's sampler (Radtank design review, T5): which of ref and fb came first at the first PFD
comparison after the divider's release. A TSPC D flip-flop (the tspc_div2 stages, D from up) clocked by the
PFD's dn: dn rises a flip-flop delay after fb's edge, as up does after ref's, so the PFD's own clock-to-output
cancels and only this flip-flop's set-up time is left between the sampler's zero and the PFD's. At dn's rise
up is high when ref came first (fb late): wlate = 1; when fb came first up is still low: wlate = 0.
prstb low (the PFD held, div_rstb low) clears it (wlate = 0). In a trial the pump is off and vctrl holds, so
each later comparison gives the same answer; dn's pulse each cycle refreshes the dynamic nodes.
The D and clock inputs load up and dn alike (two gates each, a dummy pair on up), so the pump's switches see
equal loads.} -400 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=prstb}
C {opin.sym} -250 -610 0 0 {name=p4 lab=wlate}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 pull-up, D = up; 1u as tspc_div2} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 clock switch, open while dn is high; 1u} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1 pull-down, D = up; 1u} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=r1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear cut in stage 1's pull-down (off while prstb is low)} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=r1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=prstb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear pull-up of n1, 0.5u: on only while cleared} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=prstb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2 precharge of n2 while dn is low; 1u} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 evaluate, gate n1; 1u} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 foot, dn; 1u} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=x2}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3 pull-up of o3, gate n2; 1u} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=o3}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 clock switch; 1u} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=o3}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 pull-down, gate n2; 1u} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=x3}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=r3}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear cut in stage 3's pull-down} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=r3}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=prstb}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear pull-up of o3 (wlate = 0), 0.5u} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l50 lab=prstb}
C {lab_pin.sym} 1520 330 0 0 {name=l51 lab=o3}
C {lab_pin.sym} 1520 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q buffer stage 1, 1u/0.5u: light load on the dynamic o3} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=o3}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP14} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=qb}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=o3}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output, 2u/1u: the run to the logic (about 10 fF)} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 320 630 0 0 {name=l63 lab=wlate}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP15} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l65 lab=wlate}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 620 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy gate on up (drain and source at vdd): up sees MP1, MN3 and these two, dn its four clock gates} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=up}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy gate on up, nmos} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=up}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l77 lab=up}
C {lab_pin.sym} 2440 -710 0 0 {name=l78 lab=vss}
T {up: 20 um, from the PFD; 2 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l79 lab=dn}
C {lab_pin.sym} 2440 -610 0 0 {name=l80 lab=vss}
T {dn: 20 um, from the PFD; 2 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l81 lab=prstb}
C {lab_pin.sym} 2440 -510 0 0 {name=l82 lab=vss}
T {prstb: 20 um, from wrel; 2 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l83 lab=n1}
C {lab_pin.sym} 2440 -410 0 0 {name=l84 lab=vss}
T {n1: 6 um; 0.6 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l85 lab=n2}
C {lab_pin.sym} 2440 -310 0 0 {name=l86 lab=vss}
T {n2: 6 um; 0.6 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l87 lab=o3}
C {lab_pin.sym} 2440 -210 0 0 {name=l88 lab=vss}
T {o3: 8 um; 0.8 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 2440 -110 0 0 {name=l90 lab=vss}
T {qb: 5 um; 0.5 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l91 lab=wlate}
C {lab_pin.sym} 2440 -10 0 0 {name=l92 lab=vss}
T {wlate: 100 um, to the logic's edge; 10 fF} 2460 -50 0 0 0.15 0.15 {}
