v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilfd_core: injection-locked /2 of Radtank. An NMOS cross-coupled pair (M1, M2) on the outside
centre-tapped coil (spice/ilfd.spice, tap at vdd); the tail MT is driven from the oscillator's tp through
CC (second-harmonic injection at the pair's common source) and DC-biased from vb through RB.
A 4-bit binary MIM trim bank with differential NMOS switches loads op/on (code up lowers frequency).
RF across the tank flattens Rp over the trim range so one 1 mA tail gives 0.25-0.45 V peak a side
locked at every code and corner, and lowers Q, which widens the lock range (|dw/wr| <= H0 a2 Vi / 2Q).
en = 0 opens the bias path (MP) and grounds the tail gate (MD): no current, no oscillation.} -700 -420 0 0 0.25 0.25 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=op}
C {iopin.sym} -700 -170 0 0 {name=p2 lab=on}
C {ipin.sym} -700 -140 0 0 {name=p3 lab=inj}
C {ipin.sym} -700 -110 0 0 {name=p4 lab=vb}
C {ipin.sym} -700 -80 0 0 {name=p5 lab=trim3}
C {ipin.sym} -700 -50 0 0 {name=p6 lab=trim2}
C {ipin.sym} -700 -20 0 0 {name=p7 lab=trim1}
C {ipin.sym} -700 10 0 0 {name=p8 lab=trim0}
C {ipin.sym} -700 40 0 0 {name=p9 lab=en}
C {iopin.sym} -700 70 0 0 {name=p10 lab=vdd}
C {iopin.sym} -700 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair 64u/0.13u: 8 uA/um at 0.5 mA keeps gm/I high (about 6.5 mS), so the lowest code still starts at ss with RF across the tank} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=op}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1 (matched pair)} 230 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=on}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=op}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=s}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MT l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 10u/0.13u = 10 x the vb diode: 1 mA DC; gm 5 mS turns tp's swing into a 2f current of the order of the DC (strong injection); the oscillator's dummy on tn copies MT, CC and RB} 130 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=s}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=g}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=CC model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {CC 6u x 6u = 54 fF against about 30 fF at the tail gate: 0.6 of tp's swing reaches the gate} -90 250 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 170 0 0 {name=l13 lab=inj}
C {lab_pin.sym} -100 230 0 0 {name=l14 lab=g}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=RB w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RB 10.3 kohm: 380 ohm of CC at 7.8 GHz is 27 x smaller, so the bias path barely loads the injection; corner 1/(2 pi RB C) = 0.2 GHz} -190 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l15 lab=g}
C {lab_pin.sym} -200 230 0 0 {name=l16 lab=vbs}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP passes vb (0.8 V, an NMOS would not) when enb = 0; no DC current flows, so 1u is enough} -330 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 170 0 0 {name=l17 lab=vb}
C {lab_pin.sym} -320 200 0 0 {name=l18 lab=enb}
C {lab_pin.sym} -280 230 0 0 {name=l19 lab=vbs}
C {lab_pin.sym} -280 200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 200 0 0 {name=MD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MD grounds the tail gate when en = 0; small, it adds under 1 fF to the injection node} -480 130 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 170 0 0 {name=l21 lab=g}
C {lab_pin.sym} -440 200 0 0 {name=l22 lab=enb}
C {lab_pin.sym} -400 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -400 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 250 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum size: it only drives two gates} -700 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -620 250 0 0 {name=l26 lab=en}
C {lab_pin.sym} -580 280 0 0 {name=l27 lab=enb}
C {lab_pin.sym} -580 250 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter, NMOS half} -700 440 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 370 0 0 {name=l29 lab=enb}
C {lab_pin.sym} -620 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} -580 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -580 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CFP model=cap_cmim w=12.15e-6 l=12.15e-6 m=1 spiceprefix=X}
T {fixed 0.22 pF a side: sets code 0, the top, so that the calibration can centre the top band at ss; 14.2 um (0.30 pF) beside 12 fF wire-load estimates, cut to 12.15 um once drawn: the extracted core puts 53 fF of wiring on op and on} 360 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l33 lab=op}
C {lab_pin.sym} 400 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CFN model=cap_cmim w=12.15e-6 l=12.15e-6 m=1 spiceprefix=X}
T {as CFP} 520 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l35 lab=on}
C {lab_pin.sym} 500 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 650 0 0 0 {name=RF w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RF 1.05 kohm across the tank (no DC current: op = on = vdd): the coil's Rp goes 0.84-1.4 kohm over 3.3-4.4 GHz, with RF 0.46-0.60 kohm, so the locked swing stays about 0.25-0.49 V over codes and corners; Q about 5 widens the lock range} 680 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 650 -30 0 0 {name=l37 lab=op}
C {lab_pin.sym} 650 30 0 0 {name=l38 lab=on}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C0A model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
T {trim LSB: 29 fF a side, about 24 fF more when on than off: 1.1-1.9% step (code 15 to code 0)} -90 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=op}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=x0}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=C0B model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l41 lab=on}
C {lab_pin.sym} 100 630 0 0 {name=l42 lab=y0}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 750 0 0 {name=S0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch between the two caps: Ron/2 a side, Q of the switched branch about 30; widths scale with the bit} -20 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 720 0 0 {name=l43 lab=x0}
C {lab_pin.sym} 20 750 0 0 {name=l44 lab=trim0}
C {lab_pin.sym} 60 780 0 0 {name=l45 lab=y0}
C {lab_pin.sym} 60 750 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 750 0 0 {name=P0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-downs hold x, y at 0 V when on; tiny, they add little off-state capacitance} 120 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 720 0 0 {name=l47 lab=x0}
C {lab_pin.sym} 140 750 0 0 {name=l48 lab=trim0}
C {lab_pin.sym} 180 780 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 180 750 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 750 0 0 {name=P0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l51 lab=y0}
C {lab_pin.sym} 260 750 0 0 {name=l52 lab=trim0}
C {lab_pin.sym} 300 780 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 300 750 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 600 0 0 {name=C1A model=cap_cmim w=4.4e-6 l=4.4e-6 m=2 spiceprefix=X}
T {bit 1: 2 LSB} 360 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 570 0 0 {name=l55 lab=op}
C {lab_pin.sym} 450 630 0 0 {name=l56 lab=x1}
C {sg13g2_pr/cap_cmim.sym} 550 600 0 0 {name=C1B model=cap_cmim w=4.4e-6 l=4.4e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 550 570 0 0 {name=l57 lab=on}
C {lab_pin.sym} 550 630 0 0 {name=l58 lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 750 0 0 {name=S1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x S0} 470 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 510 720 0 0 {name=l59 lab=x1}
C {lab_pin.sym} 470 750 0 0 {name=l60 lab=trim1}
C {lab_pin.sym} 510 780 0 0 {name=l61 lab=y1}
C {lab_pin.sym} 510 750 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 750 0 0 {name=P1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as P0A} 600 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 630 720 0 0 {name=l63 lab=x1}
C {lab_pin.sym} 590 750 0 0 {name=l64 lab=trim1}
C {lab_pin.sym} 630 780 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 630 750 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 750 0 0 {name=P1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as P0B} 720 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 720 0 0 {name=l67 lab=y1}
C {lab_pin.sym} 710 750 0 0 {name=l68 lab=trim1}
C {lab_pin.sym} 750 780 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 750 750 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C2A model=cap_cmim w=4.4e-6 l=4.4e-6 m=4 spiceprefix=X}
T {bit 2: 4 LSB} 810 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 0 {name=l71 lab=op}
C {lab_pin.sym} 900 630 0 0 {name=l72 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C2B model=cap_cmim w=4.4e-6 l=4.4e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l73 lab=on}
C {lab_pin.sym} 1000 630 0 0 {name=l74 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 750 0 0 {name=S2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 x S0} 920 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 720 0 0 {name=l75 lab=x2}
C {lab_pin.sym} 920 750 0 0 {name=l76 lab=trim2}
C {lab_pin.sym} 960 780 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 960 750 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 750 0 0 {name=P2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as P0A} 1050 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 720 0 0 {name=l79 lab=x2}
C {lab_pin.sym} 1040 750 0 0 {name=l80 lab=trim2}
C {lab_pin.sym} 1080 780 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1080 750 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 750 0 0 {name=P2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as P0B} 1170 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 720 0 0 {name=l83 lab=y2}
C {lab_pin.sym} 1160 750 0 0 {name=l84 lab=trim2}
C {lab_pin.sym} 1200 780 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1200 750 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 600 0 0 {name=C3A model=cap_cmim w=4.4e-6 l=4.4e-6 m=8 spiceprefix=X}
T {bit 3: 8 LSB} 1260 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 570 0 0 {name=l87 lab=op}
C {lab_pin.sym} 1350 630 0 0 {name=l88 lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1450 600 0 0 {name=C3B model=cap_cmim w=4.4e-6 l=4.4e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1450 570 0 0 {name=l89 lab=on}
C {lab_pin.sym} 1450 630 0 0 {name=l90 lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 750 0 0 {name=S3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x S0} 1370 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1410 720 0 0 {name=l91 lab=x3}
C {lab_pin.sym} 1370 750 0 0 {name=l92 lab=trim3}
C {lab_pin.sym} 1410 780 0 0 {name=l93 lab=y3}
C {lab_pin.sym} 1410 750 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 750 0 0 {name=P3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as P0A} 1500 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1530 720 0 0 {name=l95 lab=x3}
C {lab_pin.sym} 1490 750 0 0 {name=l96 lab=trim3}
C {lab_pin.sym} 1530 780 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1530 750 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 750 0 0 {name=P3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as P0B} 1620 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1650 720 0 0 {name=l99 lab=y3}
C {lab_pin.sym} 1610 750 0 0 {name=l100 lab=trim3}
C {lab_pin.sym} 1650 780 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1650 750 0 0 {name=l102 lab=vss}
