v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wrel: the divider chain's release, taken from a ref edge and retimed on the ILFD output.
req (div_rstb from the logic) is sampled on the first rising ref edge after it rises (a TSPC
flip-flop with its D tied high, cleared while req is low): q1. q1 opens the PFD (prstb = pen and q1),
so the first ref edge the PFD sees is the one after the sampling edge. A small CML flip-flop clocked
by the ILFD output (master open while ckn is high, slave while ckp is high) retimes q1: rp/rn rise a
clock-to-output after a rising ckp, at a fixed phase of the ILFD cycle, and a cml2cmos beside the cell
releases the chain from them. The chain's reset state takes its latency off the first cycle (the
divider's subcircuit), so the first fb edge answers the ref edge after the sampling one.
req low clears q1 and both latches at once (standby, search).} -400 -1000 0 0 0.25 0.25 {}

C {ipin.sym} -400 -700 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=req}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=pen}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=ckp}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=ckn}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=vbn}
C {opin.sym} -250 -520 0 0 {name=p7 lab=rp}
C {opin.sym} -250 -490 0 0 {name=p8 lab=rn}
C {opin.sym} -250 -460 0 0 {name=p9 lab=prstb}
C {iopin.sym} -400 -430 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.5u x 4.2u (8.4 sq, about 2.3 kOhm): 0.4 V swing at 0.18 mA; tau with about 8 fF is 18 ps} 40 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=mp}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 340 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l4 lab=mn}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R3 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 640 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -270 0 0 {name=l6 lab=rp}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R4 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 940 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 900 -270 0 0 {name=l8 lab=rn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sampler stage 1 with D tied high: n1 = not req; 0.5u, it only follows req} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=req}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP1} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=req}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of n2 while ref is low; 1u, as the TSPC dividers} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate: n2 falls at a rising ref only while req is low} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock foot of stage 2; 1u} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3 pull-up, gate n2; 1u} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 1520 30 0 0 {name=l31 lab=o3}
C {lab_pin.sym} 1520 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 clock switch: o3 falls at the first rising ref with n2 high} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l33 lab=o3}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 1820 30 0 0 {name=l35 lab=x3}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 data switch, gate n2; 1u} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l37 lab=x3}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=r3}
C {lab_pin.sym} 20 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear: cuts stage 3's pull-down while req is low; 1u} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l41 lab=r3}
C {lab_pin.sym} 280 300 0 0 {name=l42 lab=req}
C {lab_pin.sym} 320 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear: holds o3 high while req is low; 0.5u, on only then} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=req}
C {lab_pin.sym} 620 330 0 0 {name=l47 lab=o3}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q1 = not o3; 2u/1u to drive the latch inputs and the PFD gate (about 8 fF)} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l50 lab=o3}
C {lab_pin.sym} 920 330 0 0 {name=l51 lab=q1}
C {lab_pin.sym} 920 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP11} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=o3}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q1b for the master's second input; 1u/0.5u} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 1520 330 0 0 {name=l59 lab=q1b}
C {lab_pin.sym} 1520 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP13} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l61 lab=q1b}
C {lab_pin.sym} 1780 300 0 0 {name=l62 lab=q1}
C {lab_pin.sym} 1820 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PFD gate: pg = not (pen and q1); 1u, drives one inverter} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=pen}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP15} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down, 1u: pen is static when q1 moves} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=pen}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=y1}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN17} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=y1}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {prstb = pen and q1, to the PFD's reset input (two gates, about 4 fF)} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=prstb}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP19} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=prstb}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rst = not req, to both latches' clear devices; 1u/0.5u} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=req}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=rst}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP21} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l93 lab=rst}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=req}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN23 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master data pair, CMOS levels on its gates: fully steered at 4u} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l97 lab=mn}
C {lab_pin.sym} 280 900 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=sm}
C {lab_pin.sym} 320 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN24 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN23} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=mp}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=q1b}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=sm}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MN25 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master hold pair, 6u (30 uA/um): hm stays high enough that the hold switch is saturated; 2u sat in triode and let the data leak through} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=l105 lab=mn}
C {lab_pin.sym} 880 900 0 0 {name=l106 lab=mp}
C {lab_pin.sym} 920 930 0 0 {name=l107 lab=hm}
C {lab_pin.sym} 920 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN26 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN25} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=mp}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=mn}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=hm}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master open while ckn is high; 4u, about 5 fF on the ILFD a side (a sixth of the first divider's)} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 0 {name=l113 lab=sm}
C {lab_pin.sym} 1480 900 0 0 {name=l114 lab=ckn}
C {lab_pin.sym} 1520 930 0 0 {name=l115 lab=tm}
C {lab_pin.sym} 1520 900 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MN28 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master holds while ckp is high; as MN27} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 0 {name=l117 lab=hm}
C {lab_pin.sym} 1780 900 0 0 {name=l118 lab=ckp}
C {lab_pin.sym} 1820 930 0 0 {name=l119 lab=tm}
C {lab_pin.sym} 1820 900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN29 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 4u/0.5u from vbn: a fifth of a divider latch's, about 0.18 mA} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=tm}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear: mp low while req is low; 1u sinks the 0.18 mA tail} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 0 {name=l125 lab=mp}
C {lab_pin.sym} 280 1200 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 320 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of MN30, always off, so mp and mn carry equal drain loads} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l129 lab=mn}
C {lab_pin.sym} 580 1200 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 620 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN32 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave data pair, 6u at CML levels, as the hold pairs} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 0 {name=l133 lab=rn}
C {lab_pin.sym} 880 1200 0 0 {name=l134 lab=mp}
C {lab_pin.sym} 920 1230 0 0 {name=l135 lab=ss}
C {lab_pin.sym} 920 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN33 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN32} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l137 lab=rp}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=mn}
C {lab_pin.sym} 1220 1230 0 0 {name=l139 lab=ss}
C {lab_pin.sym} 1220 1200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN34 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave hold pair, as MN25} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 0 {name=l141 lab=rn}
C {lab_pin.sym} 1480 1200 0 0 {name=l142 lab=rp}
C {lab_pin.sym} 1520 1230 0 0 {name=l143 lab=hs}
C {lab_pin.sym} 1520 1200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MN35 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN34} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 0 {name=l145 lab=rp}
C {lab_pin.sym} 1780 1200 0 0 {name=l146 lab=rn}
C {lab_pin.sym} 1820 1230 0 0 {name=l147 lab=hs}
C {lab_pin.sym} 1820 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN36 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave open while ckp is high: rp moves a clock-to-output after a rising ckp; 4u} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l149 lab=ss}
C {lab_pin.sym} -20 1500 0 0 {name=l150 lab=ckp}
C {lab_pin.sym} 20 1530 0 0 {name=l151 lab=ts}
C {lab_pin.sym} 20 1500 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MN37 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave holds while ckn is high; 4u} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 0 {name=l153 lab=hs}
C {lab_pin.sym} 280 1500 0 0 {name=l154 lab=ckn}
C {lab_pin.sym} 320 1530 0 0 {name=l155 lab=ts}
C {lab_pin.sym} 320 1500 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MN38 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, as MN29} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 0 {name=l157 lab=ts}
C {lab_pin.sym} 580 1500 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 620 1530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MN39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear: rp low while req is low, so the chain is held} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1470 0 0 {name=l161 lab=rp}
C {lab_pin.sym} 880 1500 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 920 1530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of MN39, always off} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l165 lab=rn}
C {lab_pin.sym} 1180 1500 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1220 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l168 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l169 lab=ref}
C {lab_pin.sym} 2440 -710 0 0 {name=l170 lab=vss}
T {ref: 20 um from the reference receiver; 2 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l171 lab=req}
C {lab_pin.sym} 2440 -610 0 0 {name=l172 lab=vss}
T {req: 20 um from the logic's edge; 2 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l173 lab=pen}
C {lab_pin.sym} 2440 -510 0 0 {name=l174 lab=vss}
T {pen: 10 um; 1 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l175 lab=ckp}
C {lab_pin.sym} 2440 -410 0 0 {name=l176 lab=vss}
T {ckp: 30 um from the ILFD's tank; 3 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l177 lab=ckn}
C {lab_pin.sym} 2440 -310 0 0 {name=l178 lab=vss}
T {ckn: as ckp; 3 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l179 lab=n1}
C {lab_pin.sym} 2440 -210 0 0 {name=l180 lab=vss}
T {n1: 5 um; 0.5 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l181 lab=n2}
C {lab_pin.sym} 2440 -110 0 0 {name=l182 lab=vss}
T {n2: 5 um; 0.5 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l183 lab=o3}
C {lab_pin.sym} 2440 -10 0 0 {name=l184 lab=vss}
T {o3: 5 um; 0.5 fF} 2460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CW9 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l185 lab=q1}
C {lab_pin.sym} 2440 90 0 0 {name=l186 lab=vss}
T {q1: 15 um to the master and the PFD gate; 1.5 fF} 2460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 160 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 130 0 0 {name=l187 lab=q1b}
C {lab_pin.sym} 2440 190 0 0 {name=l188 lab=vss}
T {q1b: 10 um; 1 fF} 2460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 260 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 230 0 0 {name=l189 lab=pg}
C {lab_pin.sym} 2440 290 0 0 {name=l190 lab=vss}
T {pg: 5 um; 0.5 fF} 2460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 360 0 0 {name=CW12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l191 lab=prstb}
C {lab_pin.sym} 2440 390 0 0 {name=l192 lab=vss}
T {prstb: 40 um to the PFD; 4 fF} 2460 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 460 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 430 0 0 {name=l193 lab=rst}
C {lab_pin.sym} 2440 490 0 0 {name=l194 lab=vss}
T {rst: 10 um to both clears; 1 fF} 2460 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 560 0 0 {name=CW14 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 530 0 0 {name=l195 lab=mp}
C {lab_pin.sym} 2440 590 0 0 {name=l196 lab=vss}
T {mp: 8 um; 0.8 fF} 2460 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 660 0 0 {name=CW15 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 630 0 0 {name=l197 lab=mn}
C {lab_pin.sym} 2440 690 0 0 {name=l198 lab=vss}
T {mn: 8 um; 0.8 fF} 2460 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 760 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 730 0 0 {name=l199 lab=rp}
C {lab_pin.sym} 2440 790 0 0 {name=l200 lab=vss}
T {rp: 20 um to the cml2cmos beside; 2 fF} 2460 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 860 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 830 0 0 {name=l201 lab=rn}
C {lab_pin.sym} 2440 890 0 0 {name=l202 lab=vss}
T {rn: as rp; 2 fF} 2460 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 960 0 0 {name=CW18 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 930 0 0 {name=l203 lab=sm}
C {lab_pin.sym} 2440 990 0 0 {name=l204 lab=vss}
T {sm: 5 um; 0.5 fF} 2460 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1060 0 0 {name=CW19 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1030 0 0 {name=l205 lab=hm}
C {lab_pin.sym} 2440 1090 0 0 {name=l206 lab=vss}
T {hm: 5 um; 0.5 fF} 2460 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1160 0 0 {name=CW20 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1130 0 0 {name=l207 lab=ss}
C {lab_pin.sym} 2440 1190 0 0 {name=l208 lab=vss}
T {ss: 5 um; 0.5 fF} 2460 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1260 0 0 {name=CW21 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1230 0 0 {name=l209 lab=hs}
C {lab_pin.sym} 2440 1290 0 0 {name=l210 lab=vss}
T {hs: 5 um; 0.5 fF} 2460 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1360 0 0 {name=CW22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1330 0 0 {name=l211 lab=tm}
C {lab_pin.sym} 2440 1390 0 0 {name=l212 lab=vss}
T {tm: 5 um; 0.5 fF} 2460 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1460 0 0 {name=CW23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1430 0 0 {name=l213 lab=ts}
C {lab_pin.sym} 2440 1490 0 0 {name=l214 lab=vss}
T {ts: 5 um; 0.5 fF} 2460 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1560 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 1530 0 0 {name=l215 lab=vbn}
C {lab_pin.sym} 2440 1590 0 0 {name=l216 lab=vss}
T {vbn: 10 um; 1 fF} 2460 1550 0 0 0.15 0.15 {}
