v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wsamp: the wake trial's sampler (Radtank design review, T5): which of ref and fb came first at the first PFD
comparison after the divider's release. The PFD's up rises a flip-flop delay after ref, its dn the same
delay after fb, and both stay high until the PFD's reset: an arbiter of two cross-coupled NAND gates
(x = not (up and y), y = not (dn and x)) latches which rose first while both are high (x low: up first,
fb late). A TSPC D flip-flop (the tspc_div2 stages, D = not x) takes that answer on dn delayed by four
inverters, after the arbiter has settled whichever came first: wlate = 1 when fb was late.
The arbiter is symmetric, so the sampler's zero is the PFD's own (its up and dn delays), not a
flip-flop's set-up: a flip-flop sampling up on dn read "late" for fb 21 ps early at tt (Radtank design
notes, "The wake calibration's circuits"). prstb low (the PFD held, div_rstb low) clears the flip-flop
(wlate = 0). In a trial the pump is off and vctrl holds, so each later comparison gives the same answer.
up and dn each see the same gates (an arbiter input and one inverter: a dummy inverter on up).} -400 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=prstb}
C {opin.sym} -250 -610 0 0 {name=p4 lab=wlate}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {arbiter: x = not (up and y); 1u, minimum but for the series pull-down} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPA1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up of x; 1u as MPA1a, the arbiter's two gates alike} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNA1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of x; 1u: two in series about as strong as one 1u pull-up} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=x_x}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of x; 1u as MNA1a} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=x_x}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=y}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {arbiter: y = not (dn and x), as x's gate} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPA2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up of y; 1u as MPA1b: y's gate mirrors x's} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=y}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNA2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of y; 1u as MNA1a} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=y_x}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of y; 1u as MNA1a} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=y_x}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=x}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {D = not x: 1 when up rose first; 1u/0.5u, a minimum inverter: it drives one TSPC gate} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=x}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=d}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MND0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD0} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=d}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=x}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn's delay, four inverters (about 60 ps at tt): the clock comes after the arbiter and D have settled; 1u/0.5u minimum inverters} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=k1}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD1} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=k1}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn's delay; 1u/0.5u as MPD1} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l50 lab=k1}
C {lab_pin.sym} 1520 330 0 0 {name=l51 lab=k2}
C {lab_pin.sym} 1520 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD2} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l53 lab=k2}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=k1}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn's delay; 1u/0.5u as MPD1} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=k2}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=k3}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD3} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=k3}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=k2}
C {lab_pin.sym} 320 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn's delay: ck, the flip-flop's clock; 1u/0.5u as MPD1} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=k3}
C {lab_pin.sym} 620 630 0 0 {name=l67 lab=ck}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MND4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD4} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=k3}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy inverter on up (output unused): up loaded as dn is} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=up}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=ud}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MND5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD5} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=ud}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=up}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 pull-up, D; 1u as tspc_div2} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=d}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 1820 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 clock switch, open while ck is high; 1u} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=x1}
C {lab_pin.sym} -20 900 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 20 930 0 0 {name=l87 lab=n1}
C {lab_pin.sym} 20 900 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1 pull-down, D; 1u} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l89 lab=n1}
C {lab_pin.sym} 280 900 0 0 {name=l90 lab=d}
C {lab_pin.sym} 320 930 0 0 {name=l91 lab=r1}
C {lab_pin.sym} 320 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear cut in stage 1's pull-down (off while prstb is low); 1u, in series with the 1u pull-down} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l93 lab=r1}
C {lab_pin.sym} 580 900 0 0 {name=l94 lab=prstb}
C {lab_pin.sym} 620 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear pull-up of n1, 0.5u: on only while cleared} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l98 lab=prstb}
C {lab_pin.sym} 920 930 0 0 {name=l99 lab=n1}
C {lab_pin.sym} 920 900 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2 precharge of n2 while ck is low; 1u} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l102 lab=ck}
C {lab_pin.sym} 1220 930 0 0 {name=l103 lab=n2}
C {lab_pin.sym} 1220 900 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 evaluate, gate n1; 1u} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 0 {name=l105 lab=n2}
C {lab_pin.sym} 1480 900 0 0 {name=l106 lab=n1}
C {lab_pin.sym} 1520 930 0 0 {name=l107 lab=x2}
C {lab_pin.sym} 1520 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2 foot, ck; 1u} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 0 {name=l109 lab=x2}
C {lab_pin.sym} 1780 900 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 1820 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3 pull-up of o3, gate n2; 1u} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=o3}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 clock switch; 1u} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 0 {name=l117 lab=o3}
C {lab_pin.sym} 280 1200 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 320 1230 0 0 {name=l119 lab=x3}
C {lab_pin.sym} 320 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 pull-down, gate n2; 1u} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l121 lab=x3}
C {lab_pin.sym} 580 1200 0 0 {name=l122 lab=n2}
C {lab_pin.sym} 620 1230 0 0 {name=l123 lab=r3}
C {lab_pin.sym} 620 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear cut in stage 3's pull-down; 1u, in series with the 1u pull-down} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 0 {name=l125 lab=r3}
C {lab_pin.sym} 880 1200 0 0 {name=l126 lab=prstb}
C {lab_pin.sym} 920 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear pull-up of o3 (wlate = 0), 0.5u} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 lab=prstb}
C {lab_pin.sym} 1220 1230 0 0 {name=l131 lab=o3}
C {lab_pin.sym} 1220 1200 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MP14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wlate = q = not o3, 2u/1u: the run to the logic (about 10 fF)} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 lab=o3}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=wlate}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP14} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 0 {name=l137 lab=wlate}
C {lab_pin.sym} 1780 1200 0 0 {name=l138 lab=o3}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l140 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l141 lab=up}
C {lab_pin.sym} 2440 -710 0 0 {name=l142 lab=vss}
T {up: 20 um, from the PFD; 2 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l143 lab=dn}
C {lab_pin.sym} 2440 -610 0 0 {name=l144 lab=vss}
T {dn: 20 um, from the PFD; 2 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l145 lab=prstb}
C {lab_pin.sym} 2440 -510 0 0 {name=l146 lab=vss}
T {prstb: 20 um, from wrel; 2 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l147 lab=x}
C {lab_pin.sym} 2440 -410 0 0 {name=l148 lab=vss}
T {x: 5 um; 0.5 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l149 lab=y}
C {lab_pin.sym} 2440 -310 0 0 {name=l150 lab=vss}
T {y: 5 um; 0.5 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l151 lab=d}
C {lab_pin.sym} 2440 -210 0 0 {name=l152 lab=vss}
T {d: 5 um; 0.5 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l153 lab=k1}
C {lab_pin.sym} 2440 -110 0 0 {name=l154 lab=vss}
T {k1: 5 um; 0.5 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l155 lab=k2}
C {lab_pin.sym} 2440 -10 0 0 {name=l156 lab=vss}
T {k2: 5 um; 0.5 fF} 2460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CW9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l157 lab=k3}
C {lab_pin.sym} 2440 90 0 0 {name=l158 lab=vss}
T {k3: 5 um; 0.5 fF} 2460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 160 0 0 {name=CW10 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 130 0 0 {name=l159 lab=ck}
C {lab_pin.sym} 2440 190 0 0 {name=l160 lab=vss}
T {ck: 8 um, four clock gates; 0.8 fF} 2460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 260 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 230 0 0 {name=l161 lab=ud}
C {lab_pin.sym} 2440 290 0 0 {name=l162 lab=vss}
T {ud: 5 um; 0.5 fF} 2460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 360 0 0 {name=CW12 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l163 lab=n1}
C {lab_pin.sym} 2440 390 0 0 {name=l164 lab=vss}
T {n1: 6 um; 0.6 fF} 2460 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 460 0 0 {name=CW13 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2440 430 0 0 {name=l165 lab=n2}
C {lab_pin.sym} 2440 490 0 0 {name=l166 lab=vss}
T {n2: 6 um; 0.6 fF} 2460 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 560 0 0 {name=CW14 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 530 0 0 {name=l167 lab=o3}
C {lab_pin.sym} 2440 590 0 0 {name=l168 lab=vss}
T {o3: 8 um; 0.8 fF} 2460 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 660 0 0 {name=CW15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2440 630 0 0 {name=l169 lab=wlate}
C {lab_pin.sym} 2440 690 0 0 {name=l170 lab=vss}
T {wlate: 100 um, to the logic's edge; 10 fF} 2460 650 0 0 0.15 0.15 {}
