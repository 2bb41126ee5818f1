v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wdec: the wake code's static decoder (Radtank design review, T5). wk3..wk0 place the first fb edge after
the release n = code + 13 half-ILFD periods of the chain's count on, each LSB half an ILFD period later
(code 8 is about centred at tt); wpol = 1 mirrors the chain's first divider for the trial in which the
release is retimed on the ILFD's other edge (wrel). The chain's count is n = q + 4 c8 + 8 c16 + 16 c32
(q = 0..3, the first divider's phase), so with t = wk1 and wk0:
  q = (wk1 xor wk0, not wk0); c8 = wk2 xnor t; c16 = wk3 xnor (wk2 or t); c32 = wk3 or wk2 or t.
Outputs (the chain's controls):
  sel = wk0 xnor wpol: the first divider's slave (1) or master (0) clocks the second;
  a = wk1 xnor wk0 (= not q1): the level the chosen output rests at while cleared;
  ca = a xor (wpol and wk0), cb = a xor (wpol and not wk0): the first divider's clear states;
  b8 = wk2 xor t (= not c8), a8 = b8 xor a: the second divider's clear states (its master holds still at
  the release whatever level its clock rests at);
  c16, c32: the TSPC stages' clear states (1 = q starts high).
Static CMOS, minimum sizes; the exclusive-ors are transmission-gate selectors between a signal and its
complement (four devices each, a third of a gate's): the code is set before the release and never moves
while the chain runs, so the selectors' outputs only hold the chain's static gates.} -400 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=wk3}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=wk2}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=wk1}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=wk0}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=wpol}
C {opin.sym} -250 -550 0 0 {name=p6 lab=sel}
C {opin.sym} -250 -520 0 0 {name=p7 lab=selb}
C {opin.sym} -250 -490 0 0 {name=p8 lab=ca}
C {opin.sym} -250 -460 0 0 {name=p9 lab=cb}
C {opin.sym} -250 -430 0 0 {name=p10 lab=a8}
C {opin.sym} -250 -400 0 0 {name=p11 lab=b8}
C {opin.sym} -250 -370 0 0 {name=p12 lab=c16}
C {opin.sym} -250 -340 0 0 {name=p13 lab=c32}
C {iopin.sym} -400 -310 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, minimum size} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=wk0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=wk0b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI0} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=wk0b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=wk0}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, minimum size as MPI0} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=wk1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=wk1b}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI1} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=wk1b}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=wk1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, minimum size as MPI0} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=wk2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=wk2b}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI2} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=wk2b}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=wk2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, minimum size as MPI0} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=wk3}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=wk3b}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI3} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=wk3b}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=wk3}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, minimum size as MPI0} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=wpol}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=wpolb}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI4} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=wpolb}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=wpol}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNT0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sel = wpol ? wk0 : wk0b = wk0 xnor wpol; transmission gates 1u/1u, static} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=sel}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=wpolb}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=wk0b}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPT0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk0b to sel; 1u as MNT0a's gate, static} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=wk0b}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=wpol}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=sel}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNT0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass of wk0 to sel; 1u as MNT0a's gate, static} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l49 lab=sel}
C {lab_pin.sym} 1480 300 0 0 {name=l50 lab=wpol}
C {lab_pin.sym} 1520 330 0 0 {name=l51 lab=wk0}
C {lab_pin.sym} 1520 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MPT0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk0 to sel; 1u as MNT0a's gate, static} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l53 lab=wk0}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=wpolb}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=sel}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {selb = not sel; 1u/0.5u minimum inverter, static} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=sel}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=selb}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI5} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=selb}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=sel}
C {lab_pin.sym} 320 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNT1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a = wk0 ? wk1 : wk1b = wk1 xnor wk0; 1u as MNT0a's gate, static} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l65 lab=a}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=wk0b}
C {lab_pin.sym} 620 630 0 0 {name=l67 lab=wk1b}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPT1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk1b to a; 1u as MNT0a's gate, static} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=wk1b}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=wk0}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=a}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNT1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass of wk1 to a; 1u as MNT0a's gate, static} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=a}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=wk0}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=wk1}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPT1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk1 to a; 1u as MNT0a's gate, static} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=wk1}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=wk0b}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=a}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPI6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ab = not a; 1u/0.5u minimum inverter, static} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=a}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=ab}
C {lab_pin.sym} 1820 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI6} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=ab}
C {lab_pin.sym} -20 900 0 0 {name=l86 lab=a}
C {lab_pin.sym} 20 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNT2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ca = wpol ? wk1b : a (= a xor (wpol and wk0)); 1u as MNT0a's gate, static} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l89 lab=ca}
C {lab_pin.sym} 280 900 0 0 {name=l90 lab=wpolb}
C {lab_pin.sym} 320 930 0 0 {name=l91 lab=a}
C {lab_pin.sym} 320 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPT2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of a to ca; 1u as MNT0a's gate, static} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l93 lab=a}
C {lab_pin.sym} 580 900 0 0 {name=l94 lab=wpol}
C {lab_pin.sym} 620 930 0 0 {name=l95 lab=ca}
C {lab_pin.sym} 620 900 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNT2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass of wk1b to ca; 1u as MNT0a's gate, static} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=l97 lab=ca}
C {lab_pin.sym} 880 900 0 0 {name=l98 lab=wpol}
C {lab_pin.sym} 920 930 0 0 {name=l99 lab=wk1b}
C {lab_pin.sym} 920 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPT2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk1b to ca; 1u as MNT0a's gate, static} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l101 lab=wk1b}
C {lab_pin.sym} 1180 900 0 0 {name=l102 lab=wpolb}
C {lab_pin.sym} 1220 930 0 0 {name=l103 lab=ca}
C {lab_pin.sym} 1220 900 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNT3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cb = wpol ? wk1 : a (= a xor (wpol and not wk0)); 1u as MNT0a's gate, static} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 0 {name=l105 lab=cb}
C {lab_pin.sym} 1480 900 0 0 {name=l106 lab=wpolb}
C {lab_pin.sym} 1520 930 0 0 {name=l107 lab=a}
C {lab_pin.sym} 1520 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPT3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of a to cb; 1u as MNT0a's gate, static} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 0 {name=l109 lab=a}
C {lab_pin.sym} 1780 900 0 0 {name=l110 lab=wpol}
C {lab_pin.sym} 1820 930 0 0 {name=l111 lab=cb}
C {lab_pin.sym} 1820 900 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNT3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass of wk1 to cb; 1u as MNT0a's gate, static} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=cb}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=wpol}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=wk1}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPT3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk1 to cb; 1u as MNT0a's gate, static} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 0 {name=l117 lab=wk1}
C {lab_pin.sym} 280 1200 0 0 {name=l118 lab=wpolb}
C {lab_pin.sym} 320 1230 0 0 {name=l119 lab=cb}
C {lab_pin.sym} 320 1200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPN0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tb = not (wk1 and wk0); 1u pull-ups and 1u series pull-downs, static} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l122 lab=wk1}
C {lab_pin.sym} 620 1230 0 0 {name=l123 lab=tb}
C {lab_pin.sym} 620 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPN0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up of tb; 1u as MPN0a} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l126 lab=wk0}
C {lab_pin.sym} 920 1230 0 0 {name=l127 lab=tb}
C {lab_pin.sym} 920 1200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNN0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of tb; 1u as MPN0a} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l129 lab=tb}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 lab=wk1}
C {lab_pin.sym} 1220 1230 0 0 {name=l131 lab=tb_x}
C {lab_pin.sym} 1220 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNN0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down of tb; 1u as MPN0a} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=tb_x}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 lab=wk0}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPI7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {t = wk1 and wk0, the carry into the second divider; 1u/0.5u minimum inverter, static} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l138 lab=tb}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 lab=t}
C {lab_pin.sym} 1820 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNI7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI7} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l141 lab=t}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=tb}
C {lab_pin.sym} 20 1530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MNT4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b8 = t ? wk2b : wk2 = wk2 xor t; 1u as MNT0a's gate, static} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 0 {name=l145 lab=b8}
C {lab_pin.sym} 280 1500 0 0 {name=l146 lab=tb}
C {lab_pin.sym} 320 1530 0 0 {name=l147 lab=wk2}
C {lab_pin.sym} 320 1500 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPT4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk2 to b8; 1u as MNT0a's gate, static} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 0 {name=l149 lab=wk2}
C {lab_pin.sym} 580 1500 0 0 {name=l150 lab=t}
C {lab_pin.sym} 620 1530 0 0 {name=l151 lab=b8}
C {lab_pin.sym} 620 1500 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNT4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass of wk2b to b8; 1u as MNT0a's gate, static} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1470 0 0 {name=l153 lab=b8}
C {lab_pin.sym} 880 1500 0 0 {name=l154 lab=t}
C {lab_pin.sym} 920 1530 0 0 {name=l155 lab=wk2b}
C {lab_pin.sym} 920 1500 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPT4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk2b to b8; 1u as MNT0a's gate, static} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l157 lab=wk2b}
C {lab_pin.sym} 1180 1500 0 0 {name=l158 lab=tb}
C {lab_pin.sym} 1220 1530 0 0 {name=l159 lab=b8}
C {lab_pin.sym} 1220 1500 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPI8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {b8b = not b8; 1u/0.5u minimum inverter, static} 1540 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1470 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l162 lab=b8}
C {lab_pin.sym} 1520 1530 0 0 {name=l163 lab=b8b}
C {lab_pin.sym} 1520 1500 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MNI8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI8} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 0 {name=l165 lab=b8b}
C {lab_pin.sym} 1780 1500 0 0 {name=l166 lab=b8}
C {lab_pin.sym} 1820 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNT5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a8 = a ? b8b : b8 = b8 xor a; 1u as MNT0a's gate, static} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 0 {name=l169 lab=a8}
C {lab_pin.sym} -20 1800 0 0 {name=l170 lab=ab}
C {lab_pin.sym} 20 1830 0 0 {name=l171 lab=b8}
C {lab_pin.sym} 20 1800 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPT5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of b8 to a8; 1u as MNT0a's gate, static} 340 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 0 {name=l173 lab=b8}
C {lab_pin.sym} 280 1800 0 0 {name=l174 lab=a}
C {lab_pin.sym} 320 1830 0 0 {name=l175 lab=a8}
C {lab_pin.sym} 320 1800 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNT5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass of b8b to a8; 1u as MNT0a's gate, static} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1770 0 0 {name=l177 lab=a8}
C {lab_pin.sym} 580 1800 0 0 {name=l178 lab=a}
C {lab_pin.sym} 620 1830 0 0 {name=l179 lab=b8b}
C {lab_pin.sym} 620 1800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MPT5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of b8b to a8; 1u as MNT0a's gate, static} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1770 0 0 {name=l181 lab=b8b}
C {lab_pin.sym} 880 1800 0 0 {name=l182 lab=ab}
C {lab_pin.sym} 920 1830 0 0 {name=l183 lab=a8}
C {lab_pin.sym} 920 1800 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPO0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ub = not (wk2 or t); 2u series pull-ups against 0.5u pull-downs, static} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l186 lab=wk2}
C {lab_pin.sym} 1220 1830 0 0 {name=l187 lab=ub_x}
C {lab_pin.sym} 1220 1800 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPO0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up of ub; 2u as MPO0a} 1540 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1770 0 0 {name=l189 lab=ub_x}
C {lab_pin.sym} 1480 1800 0 0 {name=l190 lab=t}
C {lab_pin.sym} 1520 1830 0 0 {name=l191 lab=ub}
C {lab_pin.sym} 1520 1800 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNO0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of ub; 0.5u, minimum} 1840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1770 0 0 {name=l193 lab=ub}
C {lab_pin.sym} 1780 1800 0 0 {name=l194 lab=wk2}
C {lab_pin.sym} 1820 1830 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNO0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of ub; 0.5u, minimum} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 0 {name=l197 lab=ub}
C {lab_pin.sym} -20 2100 0 0 {name=l198 lab=t}
C {lab_pin.sym} 20 2130 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MPI9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {u = wk2 or t, the carry into the TSPC stages; 1u/0.5u minimum inverter, static} 340 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2070 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 280 2100 0 0 {name=l202 lab=ub}
C {lab_pin.sym} 320 2130 0 0 {name=l203 lab=u}
C {lab_pin.sym} 320 2100 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MNI9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI9} 640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l205 lab=u}
C {lab_pin.sym} 580 2100 0 0 {name=l206 lab=ub}
C {lab_pin.sym} 620 2130 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MNT6a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c16 = u ? wk3 : wk3b = wk3 xnor u; 1u as MNT0a's gate, static} 940 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2070 0 0 {name=l209 lab=c16}
C {lab_pin.sym} 880 2100 0 0 {name=l210 lab=ub}
C {lab_pin.sym} 920 2130 0 0 {name=l211 lab=wk3b}
C {lab_pin.sym} 920 2100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MPT6a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk3b to c16; 1u as MNT0a's gate, static} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 0 {name=l213 lab=wk3b}
C {lab_pin.sym} 1180 2100 0 0 {name=l214 lab=u}
C {lab_pin.sym} 1220 2130 0 0 {name=l215 lab=c16}
C {lab_pin.sym} 1220 2100 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MNT6b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass of wk3 to c16; 1u as MNT0a's gate, static} 1540 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2070 0 0 {name=l217 lab=c16}
C {lab_pin.sym} 1480 2100 0 0 {name=l218 lab=u}
C {lab_pin.sym} 1520 2130 0 0 {name=l219 lab=wk3}
C {lab_pin.sym} 1520 2100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MPT6b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass of wk3 to c16; 1u as MNT0a's gate, static} 1840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2070 0 0 {name=l221 lab=wk3}
C {lab_pin.sym} 1780 2100 0 0 {name=l222 lab=ub}
C {lab_pin.sym} 1820 2130 0 0 {name=l223 lab=c16}
C {lab_pin.sym} 1820 2100 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPO1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c32b = not (wk3 or u); 2u series pull-ups against 0.5u pull-downs, static} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l226 lab=wk3}
C {lab_pin.sym} 20 2430 0 0 {name=l227 lab=c32b_x}
C {lab_pin.sym} 20 2400 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MPO1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up of c32b; 2u as MPO1a} 340 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2370 0 0 {name=l229 lab=c32b_x}
C {lab_pin.sym} 280 2400 0 0 {name=l230 lab=u}
C {lab_pin.sym} 320 2430 0 0 {name=l231 lab=c32b}
C {lab_pin.sym} 320 2400 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MNO1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of c32b; 0.5u, minimum} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2370 0 0 {name=l233 lab=c32b}
C {lab_pin.sym} 580 2400 0 0 {name=l234 lab=wk3}
C {lab_pin.sym} 620 2430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MNO1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of c32b; 0.5u, minimum} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2370 0 0 {name=l237 lab=c32b}
C {lab_pin.sym} 880 2400 0 0 {name=l238 lab=u}
C {lab_pin.sym} 920 2430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPI10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c32 = wk3 or u; 1u/0.5u minimum inverter, static} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l242 lab=c32b}
C {lab_pin.sym} 1220 2430 0 0 {name=l243 lab=c32}
C {lab_pin.sym} 1220 2400 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MNI10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPI10} 1540 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2370 0 0 {name=l245 lab=c32}
C {lab_pin.sym} 1480 2400 0 0 {name=l246 lab=c32b}
C {lab_pin.sym} 1520 2430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1520 2400 0 0 {name=l248 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l249 lab=wk3}
C {lab_pin.sym} 2440 -710 0 0 {name=l250 lab=vss}
T {wk3: 20 um, from the logic's edge; 2 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l251 lab=wk2}
C {lab_pin.sym} 2440 -610 0 0 {name=l252 lab=vss}
T {wk2: 20 um, from the logic's edge; 2 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l253 lab=wk1}
C {lab_pin.sym} 2440 -510 0 0 {name=l254 lab=vss}
T {wk1: 20 um, from the logic's edge; 2 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l255 lab=wk0}
C {lab_pin.sym} 2440 -410 0 0 {name=l256 lab=vss}
T {wk0: 20 um, from the logic's edge; 2 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l257 lab=wpol}
C {lab_pin.sym} 2440 -310 0 0 {name=l258 lab=vss}
T {wpol: 20 um, from the logic's edge; 2 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l259 lab=sel}
C {lab_pin.sym} 2440 -210 0 0 {name=l260 lab=vss}
T {sel: 40 um, to the chain; 4 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l261 lab=selb}
C {lab_pin.sym} 2440 -110 0 0 {name=l262 lab=vss}
T {selb: 40 um, to the chain; 4 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l263 lab=ca}
C {lab_pin.sym} 2440 -10 0 0 {name=l264 lab=vss}
T {ca: 40 um, to the chain; 4 fF} 2460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CW9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l265 lab=cb}
C {lab_pin.sym} 2440 90 0 0 {name=l266 lab=vss}
T {cb: 40 um, to the chain; 4 fF} 2460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 160 0 0 {name=CW10 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 130 0 0 {name=l267 lab=a8}
C {lab_pin.sym} 2440 190 0 0 {name=l268 lab=vss}
T {a8: 40 um, to the chain; 4 fF} 2460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 260 0 0 {name=CW11 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 230 0 0 {name=l269 lab=b8}
C {lab_pin.sym} 2440 290 0 0 {name=l270 lab=vss}
T {b8: 40 um, to the chain; 4 fF} 2460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 360 0 0 {name=CW12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l271 lab=c16}
C {lab_pin.sym} 2440 390 0 0 {name=l272 lab=vss}
T {c16: 40 um, to the chain; 4 fF} 2460 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 460 0 0 {name=CW13 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 430 0 0 {name=l273 lab=c32}
C {lab_pin.sym} 2440 490 0 0 {name=l274 lab=vss}
T {c32: 40 um, to the chain; 4 fF} 2460 450 0 0 0.15 0.15 {}
