v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2c: the TSPC divide-by-two of tspc_div2 (same stages and sizes), with its clear state chosen by a
static input c: rstb = 0 clears q to 0 while c = 0 and to 1 while c = 1 (the wake code, Radtank design
review, T5). The next stage is always clocked by q, so a stage's polarity moves the first fb edge by half
its output period through the same edges of the same devices whatever the code: taking qb instead
cost about 100 ps more at tt (o3 rising is one stage slower than o3 falling, and qb one inverter more).
Clear to 0 (r0 = rst and not c): n1 high (MP5), stage 1's pull-down cut (MN4), o3 high (MP13), stage 3's
pull-down cut (MN12). Clear to 1 (r1 = rst and c): n1 low (MN18) with stage 1's pull-up cut (MP19), n2
held high (MP20), o3 low (MN21). Either way no node fights another, whatever level clk rests at, and the
first rising clk edge after the release toggles q. No qb: the chain takes q alone.} -400 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=rstb}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=c}
C {opin.sym} -250 -610 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 pull-up, D = o3; 1u as tspc_div2} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=o3}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 clock switch, open while clk is high; 1u} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=x1b}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear-to-1 cut in stage 1's pull-up (off while r1 is high); 1u: stage 1 has half a period} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x1b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=r1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1 pull-down, D = o3; 1u} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=o3}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=r1n}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear-to-0 cut in stage 1's pull-down (off while r0 is high); 1u} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=r1n}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=r0b}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear-to-0 pull-up of n1, 0.5u: on only then} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=r0b}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear-to-1 pull-down of n1, 0.5u: on only then} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=r1}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2 precharge of n2 while clk is low; 1u} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 evaluate, gate n1; 1u} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 foot, clk; 1u} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=x2}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear-to-1 hold of n2 high (MN7 is off with n1 low), 0.5u} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=r1b}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3 pull-up of o3, gate n2; 1u} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=o3}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 clock switch; 1u} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l49 lab=o3}
C {lab_pin.sym} 1480 300 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 1520 330 0 0 {name=l51 lab=x3}
C {lab_pin.sym} 1520 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 pull-down, gate n2; 1u} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l53 lab=x3}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=r3}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear-to-0 cut in stage 3's pull-down; 1u} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=r3}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=r0b}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear-to-0 pull-up of o3 (q = 0), 0.5u} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=r0b}
C {lab_pin.sym} 320 630 0 0 {name=l63 lab=o3}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear-to-1 pull-down of o3 (q = 1), 0.5u; MP9 is off with n2 high} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l65 lab=o3}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=r1}
C {lab_pin.sym} 620 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q buffer, 2u/1u: drives the next TSPC's clock or fb's loads} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=o3}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=q}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP14} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=q}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=o3}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rst = not rstb; minimum size, the release has a clock period to spare} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=rst}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP22} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l81 lab=rst}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=rstb}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {not c; static, 1u/0.5u minimum inverter} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l86 lab=c}
C {lab_pin.sym} 20 930 0 0 {name=l87 lab=cbar}
C {lab_pin.sym} 20 900 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP23} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l89 lab=cbar}
C {lab_pin.sym} 280 900 0 0 {name=l90 lab=c}
C {lab_pin.sym} 320 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MP24a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {r0b = not (rst and not c): low while clearing to 0; 1u pull-ups and 1u series pull-downs, about an inverter's strength into four clear gates} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 620 930 0 0 {name=l95 lab=r0b}
C {lab_pin.sym} 620 900 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MP24b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up of r0b; 1u as MP24a} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l98 lab=cbar}
C {lab_pin.sym} 920 930 0 0 {name=l99 lab=r0b}
C {lab_pin.sym} 920 900 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN24a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of r0b; 1u as MP24a} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l101 lab=r0b}
C {lab_pin.sym} 1180 900 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 1220 930 0 0 {name=l103 lab=r0b_x}
C {lab_pin.sym} 1220 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN24b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of r0b; 1u as MP24a} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 0 {name=l105 lab=r0b_x}
C {lab_pin.sym} 1480 900 0 0 {name=l106 lab=cbar}
C {lab_pin.sym} 1520 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MP25a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {r1 = rst and c: high while clearing to 1; 2u series pull-ups, about as strong as one 1u, against 0.5u pull-downs} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l110 lab=rstb}
C {lab_pin.sym} 1820 930 0 0 {name=l111 lab=r1_x}
C {lab_pin.sym} 1820 900 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP25b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up of r1; 2u as MP25a} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=r1_x}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=cbar}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=r1}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN25a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of r1; 0.5u, minimum} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 0 {name=l117 lab=r1}
C {lab_pin.sym} 280 1200 0 0 {name=l118 lab=rstb}
C {lab_pin.sym} 320 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN25b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of r1; 0.5u, minimum} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l121 lab=r1}
C {lab_pin.sym} 580 1200 0 0 {name=l122 lab=cbar}
C {lab_pin.sym} 620 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {r1b = not r1; 1u/0.5u minimum inverter} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l126 lab=r1}
C {lab_pin.sym} 920 1230 0 0 {name=l127 lab=r1b}
C {lab_pin.sym} 920 1200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP26} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l129 lab=r1b}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 lab=r1}
C {lab_pin.sym} 1220 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l132 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 2440 -710 0 0 {name=l134 lab=vss}
T {clk: 15 um, edge to four clock gates; 1.5 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l135 lab=n1}
C {lab_pin.sym} 2440 -610 0 0 {name=l136 lab=vss}
T {n1: 6 um, first stage; 0.6 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l137 lab=n2}
C {lab_pin.sym} 2440 -510 0 0 {name=l138 lab=vss}
T {n2: 6 um, second stage; 0.6 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l139 lab=o3}
C {lab_pin.sym} 2440 -410 0 0 {name=l140 lab=vss}
T {o3: 8 um, third stage; 0.8 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l141 lab=q}
C {lab_pin.sym} 2440 -310 0 0 {name=l142 lab=vss}
T {q: 10 um, output inverter to the edge; 1 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l143 lab=rstb}
C {lab_pin.sym} 2440 -210 0 0 {name=l144 lab=vss}
T {rstb: 10 um, edge to the clear gates; 1 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l145 lab=c}
C {lab_pin.sym} 2440 -110 0 0 {name=l146 lab=vss}
T {c: 10 um, edge; static; 1 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l147 lab=r0b}
C {lab_pin.sym} 2440 -10 0 0 {name=l148 lab=vss}
T {r0b: 12 um, four clear gates; 1.2 fF} 2460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CW9 model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l149 lab=r1}
C {lab_pin.sym} 2440 90 0 0 {name=l150 lab=vss}
T {r1: 12 um, four clear gates; 1.2 fF} 2460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 160 0 0 {name=CW10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 130 0 0 {name=l151 lab=r1b}
C {lab_pin.sym} 2440 190 0 0 {name=l152 lab=vss}
T {r1b: 5 um; 0.5 fF} 2460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 260 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 230 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 2440 290 0 0 {name=l154 lab=vss}
T {rst: 5 um; 0.5 fF} 2460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 360 0 0 {name=CW12 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l155 lab=cbar}
C {lab_pin.sym} 2440 390 0 0 {name=l156 lab=vss}
T {cbar: 5 um; 0.5 fF} 2460 350 0 0 0.15 0.15 {}
