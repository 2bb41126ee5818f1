v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wrel: the divider chain's release, taken from a ref edge and retimed on the ILFD output.
req (div_rstb from the logic) is sampled on the first rising ref edge after it rises (a TSPC
flip-flop with its D tied high, cleared while req is low): q1. q1 opens the PFD (prstb = pen and q1),
so the first ref edge the PFD sees is the one after the sampling edge. Two small CML latches clocked by
the ILFD output retime q1, and a cml2cmos beside the cell releases the chain from rp/rn.
wpol = 0: latch 1 (open while ckn is high) takes q1 and latch 2 (open while ckp is high) takes latch 1:
rp/rn rise a clock-to-output after the first rising ckp at which latch 1 holds q1 high.
wpol = 1 (the wake trial's second point, Radtank design review, T5): latch 2 takes q1 and latch 1 takes
latch 2, and the output selector takes latch 1: the release comes a clock-to-output after a rising ckn,
as if the ILFD's outputs were swapped, with the same devices in the same order on the path. The chain
mirrors its first divider to match (wdec), so wpol = 1 is the oscillator's phase moved by half an ILFD
period. Each latch has a CMOS-driven data pair (q1) and a CML-driven data pair (the other latch), each on
a static switch; the clock switches are those of the former cell, so the ILFD's load is unchanged.
req low clears q1 and both latches at once (standby, search).} -400 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=req}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=pen}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=ckp}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=ckn}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=wpol}
C {opin.sym} -250 -490 0 0 {name=p8 lab=rp}
C {opin.sym} -250 -460 0 0 {name=p9 lab=rn}
C {opin.sym} -250 -430 0 0 {name=p10 lab=prstb}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.5u x 4.2u (8.4 sq, about 2.3 kOhm): 0.4 V swing at 0.18 mA; tau with about 10 fF is 23 ps} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mp}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=mn}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=sp}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=sn}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R5 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=rp}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R6 w=0.5e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=rn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sampler stage 1 with D tied high: n1 = not req; 0.5u, it only follows req} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=req}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP1} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=req}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of n2 while ref is low; 1u, as the TSPC dividers} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate: n2 falls at a rising ref only while req is low; 1u as the TSPC dividers} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock foot of stage 2; 1u} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3 pull-up, gate n2; 1u} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=o3}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 clock switch: o3 falls at the first rising ref with n2 high; 1u as the TSPC dividers} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l37 lab=o3}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 1520 330 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 1520 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3 data switch, gate n2; 1u} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l41 lab=x3}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 1820 330 0 0 {name=l43 lab=r3}
C {lab_pin.sym} 1820 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear: cuts stage 3's pull-down while req is low; 1u} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=r3}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=req}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear: holds o3 high while req is low; 0.5u, on only then} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=req}
C {lab_pin.sym} 320 630 0 0 {name=l51 lab=o3}
C {lab_pin.sym} 320 600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q1 = not o3; 2u/1u to drive both CMOS pairs, q1b and the PFD gate (about 10 fF)} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=o3}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=q1}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP11} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l57 lab=q1}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=o3}
C {lab_pin.sym} 920 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q1b for the CMOS pairs' second inputs; 1u/0.5u} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=q1}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=q1b}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP13} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l65 lab=q1b}
C {lab_pin.sym} 1480 600 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 1520 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PFD gate: pg = not (pen and q1); 1u, drives one inverter} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=pen}
C {lab_pin.sym} 1820 630 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 1820 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP15} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down, 1u: pen is static when q1 moves} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l77 lab=pg}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=pen}
C {lab_pin.sym} 320 930 0 0 {name=l79 lab=y1}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN17} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=y1}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=q1}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {prstb = pen and q1, to the PFD's reset input and the trial's sampler (about 6 fF); 1u/0.5u, one gate's load} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 920 930 0 0 {name=l87 lab=prstb}
C {lab_pin.sym} 920 900 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP19} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l89 lab=prstb}
C {lab_pin.sym} 1180 900 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 1220 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rst = not req, to both latches' clear devices; 1u/0.5u} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l94 lab=req}
C {lab_pin.sym} 1520 930 0 0 {name=l95 lab=rst}
C {lab_pin.sym} 1520 900 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP21} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 0 {name=l97 lab=rst}
C {lab_pin.sym} 1780 900 0 0 {name=l98 lab=req}
C {lab_pin.sym} 1820 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wpolb = not wpol; static, 1u/0.5u minimum inverter} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=wpol}
C {lab_pin.sym} 20 1230 0 0 {name=l103 lab=wpolb}
C {lab_pin.sym} 20 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPW} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 0 {name=l105 lab=wpolb}
C {lab_pin.sym} 280 1200 0 0 {name=l106 lab=wpol}
C {lab_pin.sym} 320 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN23 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 1 CMOS data pair (q1, wpol = 0), CMOS levels on its gates: fully steered at 4u} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l109 lab=mn}
C {lab_pin.sym} 580 1200 0 0 {name=l110 lab=q1}
C {lab_pin.sym} 620 1230 0 0 {name=l111 lab=smd}
C {lab_pin.sym} 620 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN24 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN23} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 0 {name=l113 lab=mp}
C {lab_pin.sym} 880 1200 0 0 {name=l114 lab=q1b}
C {lab_pin.sym} 920 1230 0 0 {name=l115 lab=smd}
C {lab_pin.sym} 920 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN54 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch of latch 1's CMOS pair, on while wpol = 0; 4u, a few mV at 0.18 mA} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l117 lab=smd}
C {lab_pin.sym} 1180 1200 0 0 {name=l118 lab=wpolb}
C {lab_pin.sym} 1220 1230 0 0 {name=l119 lab=sm}
C {lab_pin.sym} 1220 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN41 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 1 CML data pair (latch 2's output, wpol = 1), 6u at CML levels as the hold pairs} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 0 {name=l121 lab=mn}
C {lab_pin.sym} 1480 1200 0 0 {name=l122 lab=sp}
C {lab_pin.sym} 1520 1230 0 0 {name=l123 lab=smc}
C {lab_pin.sym} 1520 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MN42 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN41} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 0 {name=l125 lab=mp}
C {lab_pin.sym} 1780 1200 0 0 {name=l126 lab=sn}
C {lab_pin.sym} 1820 1230 0 0 {name=l127 lab=smc}
C {lab_pin.sym} 1820 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN43 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch of latch 1's CML pair, on while wpol = 1; 4u, a few mV at 0.18 mA} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l129 lab=smc}
C {lab_pin.sym} -20 1500 0 0 {name=l130 lab=wpol}
C {lab_pin.sym} 20 1530 0 0 {name=l131 lab=sm}
C {lab_pin.sym} 20 1500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MN25 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 1 hold pair, 6u (30 uA/um): hm stays high enough that the hold switch is saturated; 2u sat in triode and let the data leak through} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 0 {name=l133 lab=mn}
C {lab_pin.sym} 280 1500 0 0 {name=l134 lab=mp}
C {lab_pin.sym} 320 1530 0 0 {name=l135 lab=hm}
C {lab_pin.sym} 320 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MN26 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN25} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 0 {name=l137 lab=mp}
C {lab_pin.sym} 580 1500 0 0 {name=l138 lab=mn}
C {lab_pin.sym} 620 1530 0 0 {name=l139 lab=hm}
C {lab_pin.sym} 620 1500 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MN27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 1 open while ckn is high; 4u, about 5 fF on the ILFD a side (a sixth of the first divider's)} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1470 0 0 {name=l141 lab=sm}
C {lab_pin.sym} 880 1500 0 0 {name=l142 lab=ckn}
C {lab_pin.sym} 920 1530 0 0 {name=l143 lab=tm}
C {lab_pin.sym} 920 1500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN28 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 1 holds while ckp is high; as MN27} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l145 lab=hm}
C {lab_pin.sym} 1180 1500 0 0 {name=l146 lab=ckp}
C {lab_pin.sym} 1220 1530 0 0 {name=l147 lab=tm}
C {lab_pin.sym} 1220 1500 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MN29 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 4u/0.5u from vbn: a fifth of a divider latch's, about 0.18 mA} 1540 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1470 0 0 {name=l149 lab=tm}
C {lab_pin.sym} 1480 1500 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 1520 1530 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MN30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear: mp low while req is low; 1u sinks the 0.18 mA tail} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 0 {name=l153 lab=mp}
C {lab_pin.sym} 1780 1500 0 0 {name=l154 lab=rst}
C {lab_pin.sym} 1820 1530 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of MN30, always off, so mp and mn carry equal drain loads; 1u as MN30} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 0 {name=l157 lab=mn}
C {lab_pin.sym} -20 1800 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 20 1830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MN32 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 2 CML data pair (latch 1's output, wpol = 0), 6u at CML levels} 340 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 0 {name=l161 lab=sn}
C {lab_pin.sym} 280 1800 0 0 {name=l162 lab=mp}
C {lab_pin.sym} 320 1830 0 0 {name=l163 lab=ssc}
C {lab_pin.sym} 320 1800 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MN33 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN32} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1770 0 0 {name=l165 lab=sp}
C {lab_pin.sym} 580 1800 0 0 {name=l166 lab=mn}
C {lab_pin.sym} 620 1830 0 0 {name=l167 lab=ssc}
C {lab_pin.sym} 620 1800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MN44 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch of latch 2's CML pair, on while wpol = 0; as MN43} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1770 0 0 {name=l169 lab=ssc}
C {lab_pin.sym} 880 1800 0 0 {name=l170 lab=wpolb}
C {lab_pin.sym} 920 1830 0 0 {name=l171 lab=ss}
C {lab_pin.sym} 920 1800 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN45 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 2 CMOS data pair (q1, wpol = 1), as MN23} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l173 lab=sn}
C {lab_pin.sym} 1180 1800 0 0 {name=l174 lab=q1}
C {lab_pin.sym} 1220 1830 0 0 {name=l175 lab=ssd}
C {lab_pin.sym} 1220 1800 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MN46 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN45} 1540 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1770 0 0 {name=l177 lab=sp}
C {lab_pin.sym} 1480 1800 0 0 {name=l178 lab=q1b}
C {lab_pin.sym} 1520 1830 0 0 {name=l179 lab=ssd}
C {lab_pin.sym} 1520 1800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MN55 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch of latch 2's CMOS pair, on while wpol = 1; as MN54} 1840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1770 0 0 {name=l181 lab=ssd}
C {lab_pin.sym} 1780 1800 0 0 {name=l182 lab=wpol}
C {lab_pin.sym} 1820 1830 0 0 {name=l183 lab=ss}
C {lab_pin.sym} 1820 1800 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN34 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 2 hold pair, as MN25} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 0 {name=l185 lab=sn}
C {lab_pin.sym} -20 2100 0 0 {name=l186 lab=sp}
C {lab_pin.sym} 20 2130 0 0 {name=l187 lab=hs}
C {lab_pin.sym} 20 2100 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MN35 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN34} 340 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2070 0 0 {name=l189 lab=sp}
C {lab_pin.sym} 280 2100 0 0 {name=l190 lab=sn}
C {lab_pin.sym} 320 2130 0 0 {name=l191 lab=hs}
C {lab_pin.sym} 320 2100 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MN36 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 2 open while ckp is high; 4u} 640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l193 lab=ss}
C {lab_pin.sym} 580 2100 0 0 {name=l194 lab=ckp}
C {lab_pin.sym} 620 2130 0 0 {name=l195 lab=ts}
C {lab_pin.sym} 620 2100 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MN37 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch 2 holds while ckn is high; 4u} 940 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2070 0 0 {name=l197 lab=hs}
C {lab_pin.sym} 880 2100 0 0 {name=l198 lab=ckn}
C {lab_pin.sym} 920 2130 0 0 {name=l199 lab=ts}
C {lab_pin.sym} 920 2100 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MN38 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, as MN29} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 0 {name=l201 lab=ts}
C {lab_pin.sym} 1180 2100 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 1220 2130 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MN39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear: sp low while req is low, so the chain is held; 1u as MN30, it sinks the 0.18 mA tail} 1540 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2070 0 0 {name=l205 lab=sp}
C {lab_pin.sym} 1480 2100 0 0 {name=l206 lab=rst}
C {lab_pin.sym} 1520 2130 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of MN39, always off; 1u as MN39} 1840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2070 0 0 {name=l209 lab=sn}
C {lab_pin.sym} 1780 2100 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1820 2130 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN47 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {selector pair on latch 2, 6u as the data pairs: the two latches' outputs load alike} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l213 lab=rn}
C {lab_pin.sym} -20 2400 0 0 {name=l214 lab=sp}
C {lab_pin.sym} 20 2430 0 0 {name=l215 lab=os2}
C {lab_pin.sym} 20 2400 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MN48 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN47} 340 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2370 0 0 {name=l217 lab=rp}
C {lab_pin.sym} 280 2400 0 0 {name=l218 lab=sn}
C {lab_pin.sym} 320 2430 0 0 {name=l219 lab=os2}
C {lab_pin.sym} 320 2400 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MN49 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch of the latch 2 pair, on while wpol = 0; 4u} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2370 0 0 {name=l221 lab=os2}
C {lab_pin.sym} 580 2400 0 0 {name=l222 lab=wpolb}
C {lab_pin.sym} 620 2430 0 0 {name=l223 lab=to}
C {lab_pin.sym} 620 2400 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MN50 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {selector pair on latch 1, as MN47} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2370 0 0 {name=l225 lab=rn}
C {lab_pin.sym} 880 2400 0 0 {name=l226 lab=mp}
C {lab_pin.sym} 920 2430 0 0 {name=l227 lab=os1}
C {lab_pin.sym} 920 2400 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MN51 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN50} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 0 {name=l229 lab=rp}
C {lab_pin.sym} 1180 2400 0 0 {name=l230 lab=mn}
C {lab_pin.sym} 1220 2430 0 0 {name=l231 lab=os1}
C {lab_pin.sym} 1220 2400 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MN52 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch of the latch 1 pair, on while wpol = 1; as MN49} 1540 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2370 0 0 {name=l233 lab=os1}
C {lab_pin.sym} 1480 2400 0 0 {name=l234 lab=wpol}
C {lab_pin.sym} 1520 2430 0 0 {name=l235 lab=to}
C {lab_pin.sym} 1520 2400 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MN53 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {selector tail, as MN29: rp/rn low while the chosen latch is cleared} 1840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2370 0 0 {name=l237 lab=to}
C {lab_pin.sym} 1780 2400 0 0 {name=l238 lab=vbn}
C {lab_pin.sym} 1820 2430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l240 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks.} 2440 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -740 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -770 0 0 {name=l241 lab=ref}
C {lab_pin.sym} 2440 -710 0 0 {name=l242 lab=vss}
T {ref: 20 um, from the reference receiver; 2 fF} 2460 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -640 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 -670 0 0 {name=l243 lab=req}
C {lab_pin.sym} 2440 -610 0 0 {name=l244 lab=vss}
T {req: 20 um, from the logic's edge; 2 fF} 2460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -540 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 -570 0 0 {name=l245 lab=pen}
C {lab_pin.sym} 2440 -510 0 0 {name=l246 lab=vss}
T {pen: 10 um; 1 fF} 2460 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -440 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2440 -470 0 0 {name=l247 lab=ckp}
C {lab_pin.sym} 2440 -410 0 0 {name=l248 lab=vss}
T {ckp: 30 um, from the ILFD's tank; 3 fF} 2460 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -340 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 0 {name=l249 lab=ckn}
C {lab_pin.sym} 2440 -310 0 0 {name=l250 lab=vss}
T {ckn: 30 um, as ckp; 3 fF} 2460 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -240 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -270 0 0 {name=l251 lab=n1}
C {lab_pin.sym} 2440 -210 0 0 {name=l252 lab=vss}
T {n1: 5 um; 0.5 fF} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -140 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 0 {name=l253 lab=n2}
C {lab_pin.sym} 2440 -110 0 0 {name=l254 lab=vss}
T {n2: 5 um; 0.5 fF} 2460 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -40 0 0 {name=CW8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 0 {name=l255 lab=o3}
C {lab_pin.sym} 2440 -10 0 0 {name=l256 lab=vss}
T {o3: 5 um; 0.5 fF} 2460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CW9 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l257 lab=q1}
C {lab_pin.sym} 2440 90 0 0 {name=l258 lab=vss}
T {q1: 15 um, to both CMOS pairs and the PFD gate; 1.5 fF} 2460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 160 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 130 0 0 {name=l259 lab=q1b}
C {lab_pin.sym} 2440 190 0 0 {name=l260 lab=vss}
T {q1b: 10 um, to both CMOS pairs; 1 fF} 2460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 260 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 230 0 0 {name=l261 lab=pg}
C {lab_pin.sym} 2440 290 0 0 {name=l262 lab=vss}
T {pg: 5 um; 0.5 fF} 2460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 360 0 0 {name=CW12 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l263 lab=prstb}
C {lab_pin.sym} 2440 390 0 0 {name=l264 lab=vss}
T {prstb: 60 um, to the PFD and the trial's sampler; 6 fF} 2460 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 460 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 430 0 0 {name=l265 lab=rst}
C {lab_pin.sym} 2440 490 0 0 {name=l266 lab=vss}
T {rst: 10 um, to both clears; 1 fF} 2460 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 560 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 530 0 0 {name=l267 lab=wpol}
C {lab_pin.sym} 2440 590 0 0 {name=l268 lab=vss}
T {wpol: 20 um, from the logic's edge; 2 fF} 2460 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 660 0 0 {name=CW15 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2440 630 0 0 {name=l269 lab=wpolb}
C {lab_pin.sym} 2440 690 0 0 {name=l270 lab=vss}
T {wpolb: 8 um; 0.8 fF} 2460 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 760 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 730 0 0 {name=l271 lab=mp}
C {lab_pin.sym} 2440 790 0 0 {name=l272 lab=vss}
T {mp: 10 um, to both latches' pairs and the selector; 1 fF} 2460 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 860 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 830 0 0 {name=l273 lab=mn}
C {lab_pin.sym} 2440 890 0 0 {name=l274 lab=vss}
T {mn: 10 um, as mp; 1 fF} 2460 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 960 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 930 0 0 {name=l275 lab=sp}
C {lab_pin.sym} 2440 990 0 0 {name=l276 lab=vss}
T {sp: 10 um, as mp; 1 fF} 2460 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1060 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2440 1030 0 0 {name=l277 lab=sn}
C {lab_pin.sym} 2440 1090 0 0 {name=l278 lab=vss}
T {sn: 10 um, as mp; 1 fF} 2460 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1160 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 1130 0 0 {name=l279 lab=rp}
C {lab_pin.sym} 2440 1190 0 0 {name=l280 lab=vss}
T {rp: 20 um, to the cml2cmos beside; 2 fF} 2460 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1260 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 1230 0 0 {name=l281 lab=rn}
C {lab_pin.sym} 2440 1290 0 0 {name=l282 lab=vss}
T {rn: 20 um, as rp; 2 fF} 2460 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1360 0 0 {name=CW22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1330 0 0 {name=l283 lab=sm}
C {lab_pin.sym} 2440 1390 0 0 {name=l284 lab=vss}
T {sm: 5 um; 0.5 fF} 2460 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1460 0 0 {name=CW23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1430 0 0 {name=l285 lab=hm}
C {lab_pin.sym} 2440 1490 0 0 {name=l286 lab=vss}
T {hm: 5 um; 0.5 fF} 2460 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1560 0 0 {name=CW24 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1530 0 0 {name=l287 lab=ss}
C {lab_pin.sym} 2440 1590 0 0 {name=l288 lab=vss}
T {ss: 5 um; 0.5 fF} 2460 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1660 0 0 {name=CW25 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1630 0 0 {name=l289 lab=hs}
C {lab_pin.sym} 2440 1690 0 0 {name=l290 lab=vss}
T {hs: 5 um; 0.5 fF} 2460 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1760 0 0 {name=CW26 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1730 0 0 {name=l291 lab=smc}
C {lab_pin.sym} 2440 1790 0 0 {name=l292 lab=vss}
T {smc: 5 um; 0.5 fF} 2460 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1860 0 0 {name=CW27 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1830 0 0 {name=l293 lab=ssc}
C {lab_pin.sym} 2440 1890 0 0 {name=l294 lab=vss}
T {ssc: 5 um; 0.5 fF} 2460 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1960 0 0 {name=CW28 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 1930 0 0 {name=l295 lab=smd}
C {lab_pin.sym} 2440 1990 0 0 {name=l296 lab=vss}
T {smd: 5 um; 0.5 fF} 2460 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 2060 0 0 {name=CW29 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 2030 0 0 {name=l297 lab=ssd}
C {lab_pin.sym} 2440 2090 0 0 {name=l298 lab=vss}
T {ssd: 5 um; 0.5 fF} 2460 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 2160 0 0 {name=CW30 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 2130 0 0 {name=l299 lab=os1}
C {lab_pin.sym} 2440 2190 0 0 {name=l300 lab=vss}
T {os1: 5 um; 0.5 fF} 2460 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 2260 0 0 {name=CW31 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 2230 0 0 {name=l301 lab=os2}
C {lab_pin.sym} 2440 2290 0 0 {name=l302 lab=vss}
T {os2: 5 um; 0.5 fF} 2460 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 2360 0 0 {name=CW32 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 2330 0 0 {name=l303 lab=tm}
C {lab_pin.sym} 2440 2390 0 0 {name=l304 lab=vss}
T {tm: 5 um; 0.5 fF} 2460 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 2460 0 0 {name=CW33 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 2430 0 0 {name=l305 lab=ts}
C {lab_pin.sym} 2440 2490 0 0 {name=l306 lab=vss}
T {ts: 5 um; 0.5 fF} 2460 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 2560 0 0 {name=CW34 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2440 2530 0 0 {name=l307 lab=to}
C {lab_pin.sym} 2440 2590 0 0 {name=l308 lab=vss}
T {to: 5 um; 0.5 fF} 2460 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2440 2660 0 0 {name=CW35 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2440 2630 0 0 {name=l309 lab=vbn}
C {lab_pin.sym} 2440 2690 0 0 {name=l310 lab=vss}
T {vbn: 15 um; 1.5 fF} 2460 2650 0 0 0.15 0.15 {}
