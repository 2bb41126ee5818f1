v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vwin: window comparators on vctrl. Taps from one rppd string vdd - Rt - thi - Rm - tlo - Rs - MNs - vss,
35k : 50k : 35k (7 : 10 : 7 of vdd): tlo = 0.35 V, thi = 0.85 V = vdd - 0.35 V at 1.2 V (both scale with vdd).
Low comparator: PMOS pair (works at 0.35 V input), NMOS mirror, NMOS gain stage; vlo = en AND (vctrl < tlo).
High comparator: NMOS pair, PMOS mirror, PMOS gain stage; vhi = NOR(o4, enb) = en AND (vctrl > thi).
Bias: MPb diode + Rb, 5 uA; every branch 5 uA, string 10 uA: ~40 uA, ~50 uW. en = 0: no current, vlo = vhi = 0.
vctrl reaches only the gates of MPa and MNd.} -400 -620 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=en}
C {opin.sym} -300 -400 0 0 {name=p3 lab=vlo}
C {opin.sym} -300 -370 0 0 {name=p4 lab=vhi}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPb l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, 2u/1u: Vsg ~0.6 V at 5 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rb w=1e-6 l=23.22e-6 model=rppd body=vss spiceprefix=X b=18 m=1}
T {120 kOhm (19 legs of 23.2u, w=1u): (vdd - Vsg)/Rb = 5 uA} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=rbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en switch of the bias branch (tens of mV at 5 uA)} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l7 lab=rbb}
C {lab_pin.sym} -20 400 0 0 {name=l8 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPpu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: pb to vdd, every PMOS source off} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPm l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA into the NMOS bias diode} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNb l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS bias diode, 1u/1u at 5 uA} 440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNpd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: nb to vss, NMOS sources off} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 580 300 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 620 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb inverter} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enb inverter} 840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=en}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=Rt w=1e-6 l=26.016e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
T {35 kOhm: 70 + 260*(5*26.016 + 4*1.2675)/1.006 (vdd to thi)} 1040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 230 0 0 {name=l36 lab=thi}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rm w=1e-6 l=26.512e-6 model=rppd body=vss spiceprefix=X b=6 m=1}
T {50 kOhm: 70 + 260*(7*26.512 + 6*1.2675)/1.006 (thi to tlo); string 120 kOhm, 10 uA} 1040 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 370 0 0 {name=l37 lab=thi}
C {lab_pin.sym} 1000 430 0 0 {name=l38 lab=tlo}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=Rs w=1e-6 l=26.016e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
T {35 kOhm, same as Rt (tlo to the switch)} 1040 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 570 0 0 {name=l39 lab=tlo}
C {lab_pin.sym} 1000 630 0 0 {name=l40 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNs l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {string switch, wide: ~1 mV drop at 10 uA} 1040 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 980 800 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1020 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPt1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low comparator tail, 5 uA} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=tl}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPa l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair (vctrl), 4u/1u: weak inversion, low offset; body on source for headroom at 0.35 V} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=tl}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=a1}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPbb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair (tlo), same as MPa} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 0 {name=l53 lab=tl}
C {lab_pin.sym} 1380 200 0 0 {name=l54 lab=tlo}
C {lab_pin.sym} 1420 230 0 0 {name=l55 lab=o1}
C {lab_pin.sym} 1420 200 0 0 {name=l56 lab=tl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNa l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load diode, 1u/1u} 1240 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=a1}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=a1}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNbb l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load, same as MNa} 1440 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 1380 400 0 0 {name=l62 lab=a1}
C {lab_pin.sym} 1420 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNc l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain stage, 2 x MNa: 5 uA at balance, matching MPl1 (no systematic offset)} 1640 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=o1}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPl1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain stage load, 5 uA} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 1620 30 0 0 {name=l71 lab=o2}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND(en, o2), minimum logic} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1820 30 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND(en, o2)} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l78 lab=o2}
C {lab_pin.sym} 2020 30 0 0 {name=l79 lab=n1}
C {lab_pin.sym} 2020 0 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND(en, o2), series pair} 1840 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 370 0 0 {name=l81 lab=n1}
C {lab_pin.sym} 1780 400 0 0 {name=l82 lab=o2}
C {lab_pin.sym} 1820 430 0 0 {name=l83 lab=nx}
C {lab_pin.sym} 1820 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND(en, o2), series pair} 2040 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 0 {name=l85 lab=nx}
C {lab_pin.sym} 1980 400 0 0 {name=l86 lab=en}
C {lab_pin.sym} 2020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPo1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vlo driver} 2240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l90 lab=n1}
C {lab_pin.sym} 2220 30 0 0 {name=l91 lab=vlo}
C {lab_pin.sym} 2220 0 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNo1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vlo driver} 2240 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 370 0 0 {name=l93 lab=vlo}
C {lab_pin.sym} 2180 400 0 0 {name=l94 lab=n1}
C {lab_pin.sym} 2220 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPd l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high comparator mirror diode, 2u/1u} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 1220 630 0 0 {name=l99 lab=d1}
C {lab_pin.sym} 1220 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPe l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror, same as MPd} 1440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l102 lab=d1}
C {lab_pin.sym} 1420 630 0 0 {name=l103 lab=o3}
C {lab_pin.sym} 1420 600 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNd l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair (vctrl), 4u/1u, weak inversion} 1240 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 0 {name=l105 lab=d1}
C {lab_pin.sym} 1180 800 0 0 {name=l106 lab=vctrl}
C {lab_pin.sym} 1220 830 0 0 {name=l107 lab=th}
C {lab_pin.sym} 1220 800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNe l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair (thi), same as MNd} 1440 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 770 0 0 {name=l109 lab=o3}
C {lab_pin.sym} 1380 800 0 0 {name=l110 lab=thi}
C {lab_pin.sym} 1420 830 0 0 {name=l111 lab=th}
C {lab_pin.sym} 1420 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNt2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high comparator tail, 5 uA (mirror of MNb)} 1240 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 0 {name=l113 lab=th}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 1220 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPf l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain stage, 2 x MPd: 5 uA at balance, matching MNl2} 1640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=o3}
C {lab_pin.sym} 1620 630 0 0 {name=l119 lab=o4}
C {lab_pin.sym} 1620 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNl2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain stage load, 5 uA} 1640 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 970 0 0 {name=l121 lab=o4}
C {lab_pin.sym} 1580 1000 0 0 {name=l122 lab=nb}
C {lab_pin.sym} 1620 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPr1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR(o4, enb), series PMOS (enb side), 2u} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 1820 630 0 0 {name=l127 lab=nr}
C {lab_pin.sym} 1820 600 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPr2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR(o4, enb), series PMOS (o4 side), drives vhi} 2040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l129 lab=nr}
C {lab_pin.sym} 1980 600 0 0 {name=l130 lab=o4}
C {lab_pin.sym} 2020 630 0 0 {name=l131 lab=vhi}
C {lab_pin.sym} 2020 600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR(o4, enb)} 1840 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 970 0 0 {name=l133 lab=vhi}
C {lab_pin.sym} 1780 1000 0 0 {name=l134 lab=o4}
C {lab_pin.sym} 1820 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNr2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR(o4, enb): en = 0 holds vhi at 0} 2040 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 970 0 0 {name=l137 lab=vhi}
C {lab_pin.sym} 1980 1000 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 2020 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l140 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks, which are shared diffusion (nr, nx).} 2840 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2840 -460 0 0 {name=CW1 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2840 -490 0 0 {name=lw1 lab=a1}
C {lab_pin.sym} 2840 -430 0 0 {name=lw2 lab=vss}
T {a1: 6 um, comparator; 0.6 fF} 2860 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 -360 0 0 {name=CW2 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2840 -390 0 0 {name=lw3 lab=d1}
C {lab_pin.sym} 2840 -330 0 0 {name=lw4 lab=vss}
T {d1: 6 um, comparator; 0.6 fF} 2860 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 -260 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2840 -290 0 0 {name=lw5 lab=en}
C {lab_pin.sym} 2840 -230 0 0 {name=lw6 lab=vss}
T {en: 30 um, edge to six gates; 3 fF} 2860 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 -160 0 0 {name=CW4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2840 -190 0 0 {name=lw7 lab=enb}
C {lab_pin.sym} 2840 -130 0 0 {name=lw8 lab=vss}
T {enb: 15 um, inverter; 1.5 fF} 2860 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 -60 0 0 {name=CW5 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2840 -90 0 0 {name=lw9 lab=n1}
C {lab_pin.sym} 2840 -30 0 0 {name=lw10 lab=vss}
T {n1: 6 um, gate; 0.6 fF} 2860 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 40 0 0 {name=CW6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2840 10 0 0 {name=lw11 lab=nb}
C {lab_pin.sym} 2840 70 0 0 {name=lw12 lab=vss}
T {nb: 15 um, bias line; 1.5 fF} 2860 30 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 140 0 0 {name=CW7 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2840 110 0 0 {name=lw13 lab=o1}
C {lab_pin.sym} 2840 170 0 0 {name=lw14 lab=vss}
T {o1: 6 um, stage; 0.6 fF} 2860 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 240 0 0 {name=CW8 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2840 210 0 0 {name=lw15 lab=o2}
C {lab_pin.sym} 2840 270 0 0 {name=lw16 lab=vss}
T {o2: 6 um, stage; 0.6 fF} 2860 230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 340 0 0 {name=CW9 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2840 310 0 0 {name=lw17 lab=o3}
C {lab_pin.sym} 2840 370 0 0 {name=lw18 lab=vss}
T {o3: 6 um, stage; 0.6 fF} 2860 330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 440 0 0 {name=CW10 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2840 410 0 0 {name=lw19 lab=o4}
C {lab_pin.sym} 2840 470 0 0 {name=lw20 lab=vss}
T {o4: 6 um, stage; 0.6 fF} 2860 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 540 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2840 510 0 0 {name=lw21 lab=pb}
C {lab_pin.sym} 2840 570 0 0 {name=lw22 lab=vss}
T {pb: 20 um, bias line; 2 fF} 2860 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 640 0 0 {name=CW12 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2840 610 0 0 {name=lw23 lab=rbb}
C {lab_pin.sym} 2840 670 0 0 {name=lw24 lab=vss}
T {rbb: 5 um, bias resistor to its switch; 0.5 fF} 2860 630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 740 0 0 {name=CW13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2840 710 0 0 {name=lw25 lab=sb}
C {lab_pin.sym} 2840 770 0 0 {name=lw26 lab=vss}
T {sb: 5 um, ladder to its switch; 0.5 fF} 2860 730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 840 0 0 {name=CW14 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2840 810 0 0 {name=lw27 lab=th}
C {lab_pin.sym} 2840 870 0 0 {name=lw28 lab=vss}
T {th: 8 um, comparator tail; 0.8 fF} 2860 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 940 0 0 {name=CW15 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2840 910 0 0 {name=lw29 lab=thi}
C {lab_pin.sym} 2840 970 0 0 {name=lw30 lab=vss}
T {thi: 15 um, tap to the comparator; 1.5 fF} 2860 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 1040 0 0 {name=CW16 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2840 1010 0 0 {name=lw31 lab=tl}
C {lab_pin.sym} 2840 1070 0 0 {name=lw32 lab=vss}
T {tl: 8 um, comparator tail; 0.8 fF} 2860 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 1140 0 0 {name=CW17 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2840 1110 0 0 {name=lw33 lab=tlo}
C {lab_pin.sym} 2840 1170 0 0 {name=lw34 lab=vss}
T {tlo: 15 um, tap to the comparator; 1.5 fF} 2860 1130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 1240 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2840 1210 0 0 {name=lw35 lab=vctrl}
C {lab_pin.sym} 2840 1270 0 0 {name=lw36 lab=vss}
T {vctrl: 20 um, edge to both comparators; 2 fF} 2860 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 1340 0 0 {name=CW19 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2840 1310 0 0 {name=lw37 lab=vhi}
C {lab_pin.sym} 2840 1370 0 0 {name=lw38 lab=vss}
T {vhi: 15 um, output; 1.5 fF} 2860 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2840 1440 0 0 {name=CW20 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2840 1410 0 0 {name=lw39 lab=vlo}
C {lab_pin.sym} 2840 1470 0 0 {name=lw40 lab=vss}
T {vlo: 15 um, output; 1.5 fF} 2860 1430 0 0 0.15 0.15 {}
