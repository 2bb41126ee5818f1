v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: complementary cross-coupled LC core of the Radtank oscillator (coil outside, spice/vco.spice).
MOS varactors AC-coupled on vtune; 5-bit binary cap_cmim bank, code up lowers f; en = 0 opens the tail.
Dummy of the ILFD injection input on tn keeps tp and tn loaded alike.} -800 -800 0 0 0.3 0.3 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=tp}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=tn}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=vtune}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=band4}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=band3}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=band2}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=band1}
C {ipin.sym} -800 -320 0 0 {name=p8 lab=band0}
C {ipin.sym} -800 -280 0 0 {name=p9 lab=en}
C {iopin.sym} -800 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -800 -200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=tp}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {PMOS half of the pair: 2x the NMOS width to match its current
at the 0.6 V tank common mode; no tail headroom at 1.2 V, so
the pair sizes set the current (2.7 mA at tt)} 40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {as MP1} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=tp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=tn}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
T {NMOS half: minimum length for gm per fF; 40u gives
a start-up loop gain of about 3 in the lowest band} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=tn}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=tp}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vss}
T {as MN1} 340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=MT l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 130 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 170 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 170 100 0 0 {name=l20 lab=vss}
T {tail switch: en = 0 stops the core; wide so that it drops
only 10 mV (a current-source tail leaves the pair in
weak inversion at 1.2 V)} 190 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CV1 model=cap_cmim w=6.7e-6 l=6.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l21 lab=tp}
C {lab_pin.sym} 600 -270 0 0 {name=l22 lab=gv1}
T {67 fF coupling: lets the varactor gate sit at vbv,
about 2x the varactor's C, so it also narrows its C-V swing} 620 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CV2 model=cap_cmim w=6.7e-6 l=6.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 800 -270 0 0 {name=l24 lab=gv2}
T {as CV1} 820 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RV1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l25 lab=gv1}
C {lab_pin.sym} 600 -70 0 0 {name=l26 lab=vbv}
T {52 kohm gate bias: far above 1/wC of the gate node} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RV2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l27 lab=gv2}
C {lab_pin.sym} 800 -70 0 0 {name=l28 lab=vbv}
T {as RV1} 820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 100 0 0 {name=MV1 l=0.5u w=7u ng=7 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=vtune}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=gv1}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=vtune}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {inversion-mode varactor, S/D on vtune, gate at vbv = 1.04 V:
the C-V step falls mid-window, Kvco 100-150 MHz/V over
0.3 V..vdd-0.3 V; 7u x 0.5u sets a band of 61-86 MHz} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 100 0 0 {name=MV2 l=0.5u w=7u ng=7 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=vtune}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=gv2}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=vtune}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=vss}
T {as MV1} 840 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=RM0 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 -270 0 0 {name=l38 lab=vbv}
T {ladder, 20 uA: vbv = 0.87 vdd} 1120 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=RM1 w=0.5e-6 l=53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l39 lab=vbv}
C {lab_pin.sym} 1100 -70 0 0 {name=l40 lab=vm}
T {vm = 0.41 vdd = 0.5 V} 1120 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RM2 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l41 lab=vm}
C {lab_pin.sym} 1100 130 0 0 {name=l42 lab=vss}
T {bottom of the ladder} 1120 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CBV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l43 lab=vbv}
C {lab_pin.sym} 1300 -270 0 0 {name=l44 lab=vss}
T {150 fF: holds vbv against the gates' ripple} 1320 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=CM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l45 lab=vm}
C {lab_pin.sym} 1300 -70 0 0 {name=l46 lab=vss}
T {150 fF: holds vm (bank off bias, dummy gate)} 1320 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CFIX model=cap_cmim w=7.4e-6 l=7.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l47 lab=tp}
C {lab_pin.sym} 1300 130 0 0 {name=l48 lab=tn}
T {82 fF across the tank: sets band 0 at 8.16-8.24 GHz
with the 1 nH coil} 1320 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=CDM model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l49 lab=tn}
C {lab_pin.sym} 1600 -270 0 0 {name=l50 lab=gdm}
T {dummy of the ILFD injection cap on tp} 1620 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=RDM w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l51 lab=gdm}
C {lab_pin.sym} 1600 -70 0 0 {name=l52 lab=vm}
T {5 kohm, as the ILFD's gate bias resistor; vm = 0.5 V as its vb} 1620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MDM l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=l54 lab=gdm}
C {lab_pin.sym} 1620 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l56 lab=vss}
T {dummy of the ILFD tail device, D and S at vss} 1640 110 0 0 0.2 0.2 {}
T {Bank: bit k is 2^k unit cells (m = 2^k on every part), unit = 2 x 10.5 fF MIM, a 4u switch,
two 52 kohm rppd to bbk; bbk = vm when the bit is off (the floating plates sit at 0.5 V, the
switch and junctions stay off and within 1.65 V), 0 when on. Unit step about 28 MHz at 7.8 GHz.} 0 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CA0 model=cap_cmim w=2.64e-6 l=2.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 0 430 0 0 {name=l58 lab=a0}
T {unit MIM 10.5 fF: step at 7.8 GHz} 20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CB0 model=cap_cmim w=2.64e-6 l=2.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l59 lab=tn}
C {lab_pin.sym} 100 430 0 0 {name=l60 lab=c0}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 600 0 0 {name=MS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l61 lab=a0}
C {lab_pin.sym} 60 600 0 0 {name=l62 lab=band0}
C {lab_pin.sym} 100 630 0 0 {name=l63 lab=c0}
C {lab_pin.sym} 100 600 0 0 {name=l64 lab=vss}
T {4u: branch Q 29 on,
off C 0.4x on} 120 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RA0 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l65 lab=a0}
C {lab_pin.sym} 0 830 0 0 {name=l66 lab=bb0}
T {52k: off Q 40} 10 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=RB0 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 770 0 0 {name=l67 lab=c0}
C {lab_pin.sym} 100 830 0 0 {name=l68 lab=bb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l69 lab=vm}
C {lab_pin.sym} 180 1000 0 0 {name=l70 lab=band0}
C {lab_pin.sym} 220 1030 0 0 {name=l71 lab=bb0}
C {lab_pin.sym} 220 1000 0 0 {name=l72 lab=vdd}
T {inverter from vm: no DC load} 240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1150 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1120 0 0 {name=l73 lab=bb0}
C {lab_pin.sym} 180 1150 0 0 {name=l74 lab=band0}
C {lab_pin.sym} 220 1180 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 1150 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CA1 model=cap_cmim w=2.64e-6 l=2.64e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l77 lab=tp}
C {lab_pin.sym} 400 430 0 0 {name=l78 lab=a1}
T {bit 1: 2 units} 420 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CB1 model=cap_cmim w=2.64e-6 l=2.64e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 500 430 0 0 {name=l80 lab=c1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MS1 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l81 lab=a1}
C {lab_pin.sym} 460 600 0 0 {name=l82 lab=band1}
C {lab_pin.sym} 500 630 0 0 {name=l83 lab=c1}
C {lab_pin.sym} 500 600 0 0 {name=l84 lab=vss}
T {2 unit switches} 520 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RA1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=a1}
C {lab_pin.sym} 400 830 0 0 {name=l86 lab=bb1}
T {2 units: weights stay binary} 410 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=RB1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 500 770 0 0 {name=l87 lab=c1}
C {lab_pin.sym} 500 830 0 0 {name=l88 lab=bb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=vm}
C {lab_pin.sym} 580 1000 0 0 {name=l90 lab=band1}
C {lab_pin.sym} 620 1030 0 0 {name=l91 lab=bb1}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=vdd}
T {as MIP0} 640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 0 {name=l93 lab=bb1}
C {lab_pin.sym} 580 1150 0 0 {name=l94 lab=band1}
C {lab_pin.sym} 620 1180 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 1150 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CA2 model=cap_cmim w=2.64e-6 l=2.64e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l97 lab=tp}
C {lab_pin.sym} 800 430 0 0 {name=l98 lab=a2}
T {bit 2: 4 units} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CB2 model=cap_cmim w=2.64e-6 l=2.64e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l99 lab=tn}
C {lab_pin.sym} 900 430 0 0 {name=l100 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=MS2 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l101 lab=a2}
C {lab_pin.sym} 860 600 0 0 {name=l102 lab=band2}
C {lab_pin.sym} 900 630 0 0 {name=l103 lab=c2}
C {lab_pin.sym} 900 600 0 0 {name=l104 lab=vss}
T {4 unit switches} 920 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RA2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 800 770 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 800 830 0 0 {name=l106 lab=bb2}
T {4 units} 810 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RB2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 900 770 0 0 {name=l107 lab=c2}
C {lab_pin.sym} 900 830 0 0 {name=l108 lab=bb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l109 lab=vm}
C {lab_pin.sym} 980 1000 0 0 {name=l110 lab=band2}
C {lab_pin.sym} 1020 1030 0 0 {name=l111 lab=bb2}
C {lab_pin.sym} 1020 1000 0 0 {name=l112 lab=vdd}
T {as MIP0} 1040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=l113 lab=bb2}
C {lab_pin.sym} 980 1150 0 0 {name=l114 lab=band2}
C {lab_pin.sym} 1020 1180 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1020 1150 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CA3 model=cap_cmim w=2.64e-6 l=2.64e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l117 lab=tp}
C {lab_pin.sym} 1200 430 0 0 {name=l118 lab=a3}
T {bit 3: 8 units} 1220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CB3 model=cap_cmim w=2.64e-6 l=2.64e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l119 lab=tn}
C {lab_pin.sym} 1300 430 0 0 {name=l120 lab=c3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MS3 l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l121 lab=a3}
C {lab_pin.sym} 1260 600 0 0 {name=l122 lab=band3}
C {lab_pin.sym} 1300 630 0 0 {name=l123 lab=c3}
C {lab_pin.sym} 1300 600 0 0 {name=l124 lab=vss}
T {8 unit switches} 1320 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RA3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1200 770 0 0 {name=l125 lab=a3}
C {lab_pin.sym} 1200 830 0 0 {name=l126 lab=bb3}
T {8 units} 1210 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RB3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1300 770 0 0 {name=l127 lab=c3}
C {lab_pin.sym} 1300 830 0 0 {name=l128 lab=bb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l129 lab=vm}
C {lab_pin.sym} 1380 1000 0 0 {name=l130 lab=band3}
C {lab_pin.sym} 1420 1030 0 0 {name=l131 lab=bb3}
C {lab_pin.sym} 1420 1000 0 0 {name=l132 lab=vdd}
T {as MIP0} 1440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1150 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1120 0 0 {name=l133 lab=bb3}
C {lab_pin.sym} 1380 1150 0 0 {name=l134 lab=band3}
C {lab_pin.sym} 1420 1180 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1420 1150 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CA4 model=cap_cmim w=2.64e-6 l=2.64e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l137 lab=tp}
C {lab_pin.sym} 1600 430 0 0 {name=l138 lab=a4}
T {bit 4 (MSB): 16 units} 1620 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 400 0 0 {name=CB4 model=cap_cmim w=2.64e-6 l=2.64e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l139 lab=tn}
C {lab_pin.sym} 1700 430 0 0 {name=l140 lab=c4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MS4 l=0.13u w=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l141 lab=a4}
C {lab_pin.sym} 1660 600 0 0 {name=l142 lab=band4}
C {lab_pin.sym} 1700 630 0 0 {name=l143 lab=c4}
C {lab_pin.sym} 1700 600 0 0 {name=l144 lab=vss}
T {16 unit switches} 1720 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RA4 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1600 770 0 0 {name=l145 lab=a4}
C {lab_pin.sym} 1600 830 0 0 {name=l146 lab=bb4}
T {16 units} 1610 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 800 0 0 {name=RB4 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1700 770 0 0 {name=l147 lab=c4}
C {lab_pin.sym} 1700 830 0 0 {name=l148 lab=bb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MIP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l149 lab=vm}
C {lab_pin.sym} 1780 1000 0 0 {name=l150 lab=band4}
C {lab_pin.sym} 1820 1030 0 0 {name=l151 lab=bb4}
C {lab_pin.sym} 1820 1000 0 0 {name=l152 lab=vdd}
T {as MIP0} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1150 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1120 0 0 {name=l153 lab=bb4}
C {lab_pin.sym} 1780 1150 0 0 {name=l154 lab=band4}
C {lab_pin.sym} 1820 1180 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 1150 0 0 {name=l156 lab=vss}
