v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: true single-phase clock flip-flop (positive edge) with its inverting stage-3 node o3 fed
back as D, so that it toggles on every rising clk edge. q = not o3, qb = not q (buffers).
Active-low asynchronous reset: rstb = 0 forces n1 high (MP5 on, MN4 cut) and o3 high (MP13 on, MN12
cut), so q = 0; with n1 high the clock can only discharge n2, which keeps o3 high. After release the
first rising clk edge sets q = 1, whichever clock phase the release fell in.
All devices small (1u/0.13u): toggles at 1.06 GHz with margin; about 0.03 mW at 1.06 GHz in (tt).} -400 -900 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=rstb}
C {opin.sym} -250 -600 0 0 {name=p3 lab=q}
C {opin.sym} -250 -570 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -540 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -510 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 pull-up, D = o3; 1u} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=o3}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 clock switch, open while clk is high; 1u} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1 pull-down, D = o3; 1u} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=n1}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=o3}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=r1}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset cut in stage 1's pull-down (off in reset); 1u, as MN3} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l13 lab=r1}
C {lab_pin.sym} -20 900 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 20 930 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset pull-up of n1, 0.5u: on only in reset} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2 precharge of n2 while clk is low; 1u} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 evaluate, gate n1; 1u} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 foot, clk; 1u} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 580 600 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3 pull-up of o3, gate n2; 1u} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=o3}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 clock switch; 1u} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=o3}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 pull-down, gate n2; 1u} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l41 lab=x3}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 920 630 0 0 {name=l43 lab=r3}
C {lab_pin.sym} 920 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset cut in stage 3's pull-down (off in reset); 1u} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=l45 lab=r3}
C {lab_pin.sym} 880 900 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 920 930 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset pull-up of o3 (q = 0), 0.5u: on only in reset} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=o3}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q buffer, 2u/1u: drives the next TSPC's clock or the PFD/counter input} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=o3}
C {lab_pin.sym} 1520 30 0 0 {name=l55 lab=q}
C {lab_pin.sym} 1520 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {q buffer, nmos} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1480 300 0 0 {name=l58 lab=o3}
C {lab_pin.sym} 1520 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {qb = not q, 1u/0.5u: light load on q} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1820 30 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 1820 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qb buffer, nmos} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1820 330 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l68 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks, which are shared diffusion (r1, r3, x1, x2, x3).} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=lw1 lab=clk}
C {lab_pin.sym} 2440 -710 0 0 {name=lw2 lab=vss}
T {clk: 15 um, edge to four clock gates; 1.5 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=lw3 lab=n1}
C {lab_pin.sym} 2440 -610 0 0 {name=lw4 lab=vss}
T {n1: 6 um, first stage; 0.6 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=lw5 lab=n2}
C {lab_pin.sym} 2440 -510 0 0 {name=lw6 lab=vss}
T {n2: 6 um, second stage; 0.6 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=lw7 lab=o3}
C {lab_pin.sym} 2440 -410 0 0 {name=lw8 lab=vss}
T {o3: 8 um, third stage; 0.8 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=lw9 lab=q}
C {lab_pin.sym} 2440 -310 0 0 {name=lw10 lab=vss}
T {q: 10 um, output inverter to the edge; 1 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=lw11 lab=qb}
C {lab_pin.sym} 2440 -210 0 0 {name=lw12 lab=vss}
T {qb: 5 um, complement output; 0.5 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=lw13 lab=rstb}
C {lab_pin.sym} 2440 -110 0 0 {name=lw14 lab=vss}
T {rstb: 12 um, edge to four reset gates; 1.2 fF} 2460 -150 0 0 0.15 0.15 {}
