v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: complementary cross-coupled LC core of the Radtank oscillator (coil outside, spice/vco.spice).
MOS varactors AC-coupled on vtune; 5-bit binary cap_cmim bank, code up lowers f; en = 0 opens the tail.
A copy of the ILFD's injection input and tail network on tn keeps tp and tn loaded alike.} -800 -800 0 0 0.3 0.3 {}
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
T {Varactor: three groups of sg13_lv_nmos rfmode=1 a side, S/D on vtune, each gate AC-coupled to the tank
and biased from its own ladder tap (vdd, 0.75 vdd, 0.50 vdd). Each group's C-V step sits about 0.5 V below its
gate bias (with the gate's coupled swing), so the steps fall near vtune 0.7, 0.45 and 0.2 V and overlap:
Kvco stays within about 1.5x over the pump window at each corner, where one group at 0.87 vdd fell from
about 150 to 48 MHz/V at 0.30 V (tt) and to 17-25 MHz/V at ff. The low group also keeps Kvco above
about 50 MHz/V down to vtune 0.05 V, where a wake error drives vctrl.} 600 -1960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -1700 0 0 {name=CVHP model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -1730 0 0 {name=lk1 lab=tp}
C {lab_pin.sym} 600 -1670 0 0 {name=lk2 lab=ghp}
T {57 fF coupling, about 2x its
varactor's C (area as w)} 620 -1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -1500 0 0 {name=RVHP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -1530 0 0 {name=lk3 lab=ghp}
C {lab_pin.sym} 600 -1470 0 0 {name=lk4 lab=vdd}
T {52 kohm: far above 1/wC
of the gate node} 620 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -1300 0 0 {name=MVHP l=0.5u w=6u ng=6 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1330 0 0 {name=lk5 lab=vtune}
C {lab_pin.sym} 580 -1300 0 0 {name=lk6 lab=ghp}
C {lab_pin.sym} 620 -1270 0 0 {name=lk7 lab=vtune}
C {lab_pin.sym} 620 -1300 0 0 {name=lk8 lab=vss}
T {top group, gate at vdd: step near 0.7 V; the widest, since it alone
holds Kvco at the window's top; 6u x 0.5u (|VGS| at vtune 0: about 1.5 V at ff)} 640 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -1700 0 0 {name=CVHN model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -1730 0 0 {name=lk9 lab=tn}
C {lab_pin.sym} 800 -1670 0 0 {name=lk10 lab=ghn}
T {as CVHP} 820 -1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -1500 0 0 {name=RVHN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -1530 0 0 {name=lk11 lab=ghn}
C {lab_pin.sym} 800 -1470 0 0 {name=lk12 lab=vdd}
T {as RVHP} 820 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -1300 0 0 {name=MVHN l=0.5u w=6u ng=6 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1330 0 0 {name=lk13 lab=vtune}
C {lab_pin.sym} 780 -1300 0 0 {name=lk14 lab=ghn}
C {lab_pin.sym} 820 -1270 0 0 {name=lk15 lab=vtune}
C {lab_pin.sym} 820 -1300 0 0 {name=lk16 lab=vss}
T {as MVHP} 840 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -1700 0 0 {name=CVMP model=cap_cmim w=4.39e-6 l=4.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -1730 0 0 {name=lk17 lab=tp}
C {lab_pin.sym} 1100 -1670 0 0 {name=lk18 lab=gmp}
T {coupling in
proportion to w} 1120 -1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -1500 0 0 {name=RVMP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -1530 0 0 {name=lk19 lab=gmp}
C {lab_pin.sym} 1100 -1470 0 0 {name=lk20 lab=vbm}
T {52 kohm: far above 1/wC
of the gate node} 1120 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1100 -1300 0 0 {name=MVMP l=0.5u w=3u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -1330 0 0 {name=lk21 lab=vtune}
C {lab_pin.sym} 1080 -1300 0 0 {name=lk22 lab=gmp}
C {lab_pin.sym} 1120 -1270 0 0 {name=lk23 lab=vtune}
C {lab_pin.sym} 1120 -1300 0 0 {name=lk24 lab=vss}
T {middle group, gate at 0.75 vdd: step near 0.45 V; 3u, the least,
since the other two groups' tails already fill the middle} 1140 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -1700 0 0 {name=CVMN model=cap_cmim w=4.39e-6 l=4.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -1730 0 0 {name=lk25 lab=tn}
C {lab_pin.sym} 1300 -1670 0 0 {name=lk26 lab=gmn}
T {as CVMP} 1320 -1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -1500 0 0 {name=RVMN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -1530 0 0 {name=lk27 lab=gmn}
C {lab_pin.sym} 1300 -1470 0 0 {name=lk28 lab=vbm}
T {as RVMP} 1320 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 -1300 0 0 {name=MVMN l=0.5u w=3u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -1330 0 0 {name=lk29 lab=vtune}
C {lab_pin.sym} 1280 -1300 0 0 {name=lk30 lab=gmn}
C {lab_pin.sym} 1320 -1270 0 0 {name=lk31 lab=vtune}
C {lab_pin.sym} 1320 -1300 0 0 {name=lk32 lab=vss}
T {as MVMP} 1340 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -1700 0 0 {name=CVLP model=cap_cmim w=5.06e-6 l=5.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -1730 0 0 {name=lk33 lab=tp}
C {lab_pin.sym} 1600 -1670 0 0 {name=lk34 lab=glp}
T {coupling in
proportion to w} 1620 -1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -1500 0 0 {name=RVLP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1530 0 0 {name=lk35 lab=glp}
C {lab_pin.sym} 1600 -1470 0 0 {name=lk36 lab=vbl}
T {52 kohm: far above 1/wC
of the gate node} 1620 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 -1300 0 0 {name=MVLP l=0.5u w=4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1330 0 0 {name=lk37 lab=vtune}
C {lab_pin.sym} 1580 -1300 0 0 {name=lk38 lab=glp}
C {lab_pin.sym} 1620 -1270 0 0 {name=lk39 lab=vtune}
C {lab_pin.sym} 1620 -1300 0 0 {name=lk40 lab=vss}
T {low group, gate at 0.50 vdd: step near 0.2 V; 4u holds the
window's low end and Kvco below it} 1640 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -1700 0 0 {name=CVLN model=cap_cmim w=5.06e-6 l=5.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -1730 0 0 {name=lk41 lab=tn}
C {lab_pin.sym} 1800 -1670 0 0 {name=lk42 lab=gln}
T {as CVLP} 1820 -1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -1500 0 0 {name=RVLN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -1530 0 0 {name=lk43 lab=gln}
C {lab_pin.sym} 1800 -1470 0 0 {name=lk44 lab=vbl}
T {as RVLP} 1820 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 -1300 0 0 {name=MVLN l=0.5u w=4u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -1330 0 0 {name=lk45 lab=vtune}
C {lab_pin.sym} 1780 -1300 0 0 {name=lk46 lab=gln}
C {lab_pin.sym} 1820 -1270 0 0 {name=lk47 lab=vtune}
C {lab_pin.sym} 1820 -1300 0 0 {name=lk48 lab=vss}
T {as MVLP} 1840 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -1700 0 0 {name=RM0 w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -1730 0 0 {name=lk49 lab=vdd}
C {lab_pin.sym} 3000 -1670 0 0 {name=lk50 lab=vbm}
T {ladder, 20 uA, 116 um in all:
vbm = 0.75 vdd} 3020 -1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -1500 0 0 {name=RM1 w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -1530 0 0 {name=lk51 lab=vbm}
C {lab_pin.sym} 3000 -1470 0 0 {name=lk52 lab=vbl}
T {vbl = 0.50 vdd} 3020 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -1300 0 0 {name=RM2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -1330 0 0 {name=lk53 lab=vbl}
C {lab_pin.sym} 3000 -1270 0 0 {name=lk54 lab=vm}
T {vm = 0.41 vdd = 0.5 V, as before} 3020 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -1100 0 0 {name=RM3 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -1130 0 0 {name=lk55 lab=vm}
C {lab_pin.sym} 3000 -1070 0 0 {name=lk56 lab=vss}
T {bottom of the ladder} 3020 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -1700 0 0 {name=CBM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -1730 0 0 {name=lk57 lab=vbm}
C {lab_pin.sym} 3400 -1670 0 0 {name=lk58 lab=vss}
T {150 fF: holds vbm against the gates' ripple} 3420 -1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -1500 0 0 {name=CBL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -1530 0 0 {name=lk59 lab=vbl}
C {lab_pin.sym} 3400 -1470 0 0 {name=lk60 lab=vss}
T {150 fF: holds vbl against the gates' ripple} 3420 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=CM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l45 lab=vm}
C {lab_pin.sym} 1300 -70 0 0 {name=l46 lab=vss}
T {150 fF: holds vm (bank off bias, dummy gate)} 1320 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CFIX model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l47 lab=tp}
C {lab_pin.sym} 1300 130 0 0 {name=l48 lab=tn}
T {41 fF across the tank: sets the top band with the 1 nH coil (82 fF in the first cut;
cut when the wire loads and the real ILFD moved the bands down, when the bank unit grew
so that band 0 still reaches 7.90 GHz with MIM 10 % high at ff, and when the three varactor
groups (13u a side, was 7u) added their fixed part)} 1320 100 0 0 0.2 0.2 {}
T {Dummy of the ILFD's injection input on tn (ilfd_core: CC, RB, MP, MD, MT and the pair's common source),
so that tp, which drives the ILFD's tail through CC, and tn carry the same load. Its vb is a local copy of the
bias cell's (a 1u/0.13u diode at about 100 uA); its drain sits on a 128u diode from vdd, which stands for the
ILFD pair's two 64u sources at their DC level (op = on = vdd), so the dummy tail is in saturation as MT is.
It draws about 1 mA (1.2 mW), the price of equal loads.} 1560 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=CDM model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l49 lab=tn}
C {lab_pin.sym} 1600 -270 0 0 {name=l50 lab=gdm}
T {as the ILFD's CC: 6u x 6u, 54 fF} 1620 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=RDM w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l51 lab=gdm}
C {lab_pin.sym} 1600 -70 0 0 {name=l52 lab=dvbs}
T {as the ILFD's RB: 10.3 kohm} 1620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MDM l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l53 lab=dsd}
C {lab_pin.sym} 1580 100 0 0 {name=l54 lab=gdm}
C {lab_pin.sym} 1620 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l56 lab=vss}
T {as the ILFD's tail MT: 10u/0.13u ng 5, about 1 mA} 1640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MDS l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=ldm1 lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=ldm2 lab=vdd}
C {lab_pin.sym} 1920 130 0 0 {name=ldm3 lab=dsd}
C {lab_pin.sym} 1920 100 0 0 {name=ldm4 lab=vss}
T {the ILFD pair's two sources (2 x 64u/0.13u, gates at vdd): the tail's drain at s's DC level} 1940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=ldm5 lab=dvb}
C {lab_pin.sym} 1880 -100 0 0 {name=ldm6 lab=enb}
C {lab_pin.sym} 1920 -70 0 0 {name=ldm7 lab=dvbs}
C {lab_pin.sym} 1920 -100 0 0 {name=ldm8 lab=vdd}
T {as the ILFD's MP (the enable pass of vb)} 1940 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MDD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=ldm9 lab=gdm}
C {lab_pin.sym} 1880 -300 0 0 {name=ldm10 lab=enb}
C {lab_pin.sym} 1920 -270 0 0 {name=ldm11 lab=vss}
C {lab_pin.sym} 1920 -300 0 0 {name=ldm12 lab=vss}
T {as the ILFD's MD (grounds the gate when en = 0)} 1940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -300 0 0 {name=RDV w=1e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -330 0 0 {name=ldm13 lab=vdd}
C {lab_pin.sym} 2300 -270 0 0 {name=ldm14 lab=dvb}
T {4.1 kohm: about 90 uA into the diode, dvb 0.809 V at tt as vb 0.813 V; the dummy tail carries 1.00/0.77/1.29 mA at tt/ss/ff against MT's 1.02/1.08/1.01 mA (operating points, band 16, trim 8)} 2320 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=MDV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=ldm15 lab=dvb}
C {lab_pin.sym} 2280 -100 0 0 {name=ldm16 lab=dvb}
C {lab_pin.sym} 2320 -70 0 0 {name=ldm17 lab=vss}
C {lab_pin.sym} 2320 -100 0 0 {name=ldm18 lab=vss}
T {copy of the bias cell's vb diode (1u/0.13u)} 2340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 100 0 0 {name=CDV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 70 0 0 {name=ldm19 lab=dvb}
C {lab_pin.sym} 2300 130 0 0 {name=ldm20 lab=vss}
T {150 fF: holds dvb (the bias cell has 1 pF on vb; behind 10 kohm either is a short)} 2320 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MDIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=ldm21 lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=ldm22 lab=en}
C {lab_pin.sym} 2620 -270 0 0 {name=ldm23 lab=enb}
C {lab_pin.sym} 2620 -300 0 0 {name=ldm24 lab=vdd}
T {enable inverter of the dummy, as the ILFD's} 2640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=MDIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=ldm25 lab=enb}
C {lab_pin.sym} 2580 -100 0 0 {name=ldm26 lab=en}
C {lab_pin.sym} 2620 -70 0 0 {name=ldm27 lab=vss}
C {lab_pin.sym} 2620 -100 0 0 {name=ldm28 lab=vss}
T {Bank: bit k is 2^k unit cells (m = 2^k on every part), unit = 2 x 12.7 fF MIM, a 4u switch,
two 52 kohm rppd to bbk; bbk = vm when the bit is off (the floating plates sit at 0.5 V, the
switch and junctions stay off and within 1.65 V), 0 when on. Mean band step 35.6 MHz at tt (bench vco).} 0 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CA0 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 0 430 0 0 {name=l58 lab=a0}
T {unit MIM 12.7 fF (2.9u x 2.9u; 10.5 fF in the first cut): the bank's range must cover 7.60 GHz with MIM 10 % low at ss} 20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CB0 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CA1 model=cap_cmim w=2.9e-6 l=2.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l77 lab=tp}
C {lab_pin.sym} 400 430 0 0 {name=l78 lab=a1}
T {bit 1: 2 units} 420 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CB1 model=cap_cmim w=2.9e-6 l=2.9e-6 m=2 spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CA2 model=cap_cmim w=2.9e-6 l=2.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l97 lab=tp}
C {lab_pin.sym} 800 430 0 0 {name=l98 lab=a2}
T {bit 2: 4 units} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CB2 model=cap_cmim w=2.9e-6 l=2.9e-6 m=4 spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CA3 model=cap_cmim w=2.9e-6 l=2.9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l117 lab=tp}
C {lab_pin.sym} 1200 430 0 0 {name=l118 lab=a3}
T {bit 3: 8 units} 1220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CB3 model=cap_cmim w=2.9e-6 l=2.9e-6 m=8 spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CA4 model=cap_cmim w=2.9e-6 l=2.9e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l137 lab=tp}
C {lab_pin.sym} 1600 430 0 0 {name=l138 lab=a4}
T {bit 4 (MSB): 16 units} 1620 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 400 0 0 {name=CB4 model=cap_cmim w=2.9e-6 l=2.9e-6 m=16 spiceprefix=X}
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
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 3240 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3240 -640 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3240 -670 0 0 {name=lw1 lab=a0}
C {lab_pin.sym} 3240 -610 0 0 {name=lw2 lab=vss}
T {a0: 5 um, bank plate, 5 um in each of 1 unit cells; 0.5 fF} 3260 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 -540 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 -570 0 0 {name=lw3 lab=a1}
C {lab_pin.sym} 3240 -510 0 0 {name=lw4 lab=vss}
T {a1: 10 um, bank plate, 5 um in each of 2 unit cells; 1 fF} 3260 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 -440 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3240 -470 0 0 {name=lw5 lab=a2}
C {lab_pin.sym} 3240 -410 0 0 {name=lw6 lab=vss}
T {a2: 20 um, bank plate, 5 um in each of 4 unit cells; 2 fF} 3260 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 -340 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3240 -370 0 0 {name=lw7 lab=a3}
C {lab_pin.sym} 3240 -310 0 0 {name=lw8 lab=vss}
T {a3: 40 um, bank plate, 5 um in each of 8 unit cells; 4 fF} 3260 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 -240 0 0 {name=CW5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3240 -270 0 0 {name=lw9 lab=a4}
C {lab_pin.sym} 3240 -210 0 0 {name=lw10 lab=vss}
T {a4: 80 um, bank plate, 5 um in each of 16 unit cells; 8 fF} 3260 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 -140 0 0 {name=CW6 model=cparasitic C=2.6f spiceprefix=X}
C {lab_pin.sym} 3240 -170 0 0 {name=lw11 lab=band0}
C {lab_pin.sym} 3240 -110 0 0 {name=lw12 lab=vss}
T {band0: 26 um, switch gates along 1 unit cells, from the edge; 2.6 fF} 3260 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 -40 0 0 {name=CW7 model=cparasitic C=3.2f spiceprefix=X}
C {lab_pin.sym} 3240 -70 0 0 {name=lw13 lab=band1}
C {lab_pin.sym} 3240 -10 0 0 {name=lw14 lab=vss}
T {band1: 32 um, switch gates along 2 unit cells, from the edge; 3.2 fF} 3260 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 60 0 0 {name=CW8 model=cparasitic C=4.4f spiceprefix=X}
C {lab_pin.sym} 3240 30 0 0 {name=lw15 lab=band2}
C {lab_pin.sym} 3240 90 0 0 {name=lw16 lab=vss}
T {band2: 44 um, switch gates along 4 unit cells, from the edge; 4.4 fF} 3260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 160 0 0 {name=CW9 model=cparasitic C=6.8f spiceprefix=X}
C {lab_pin.sym} 3240 130 0 0 {name=lw17 lab=band3}
C {lab_pin.sym} 3240 190 0 0 {name=lw18 lab=vss}
T {band3: 68 um, switch gates along 8 unit cells, from the edge; 6.8 fF} 3260 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 260 0 0 {name=CW10 model=cparasitic C=11.6f spiceprefix=X}
C {lab_pin.sym} 3240 230 0 0 {name=lw19 lab=band4}
C {lab_pin.sym} 3240 290 0 0 {name=lw20 lab=vss}
T {band4: 116 um, switch gates along 16 unit cells, from the edge; 11.6 fF} 3260 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 360 0 0 {name=CW11 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 3240 330 0 0 {name=lw21 lab=bb0}
C {lab_pin.sym} 3240 390 0 0 {name=lw22 lab=vss}
T {bb0: 16 um, plate-bias line along 1 unit cells; 1.6 fF} 3260 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 460 0 0 {name=CW12 model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 3240 430 0 0 {name=lw23 lab=bb1}
C {lab_pin.sym} 3240 490 0 0 {name=lw24 lab=vss}
T {bb1: 22 um, plate-bias line along 2 unit cells; 2.2 fF} 3260 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 560 0 0 {name=CW13 model=cparasitic C=3.4f spiceprefix=X}
C {lab_pin.sym} 3240 530 0 0 {name=lw25 lab=bb2}
C {lab_pin.sym} 3240 590 0 0 {name=lw26 lab=vss}
T {bb2: 34 um, plate-bias line along 4 unit cells; 3.4 fF} 3260 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 660 0 0 {name=CW14 model=cparasitic C=5.8f spiceprefix=X}
C {lab_pin.sym} 3240 630 0 0 {name=lw27 lab=bb3}
C {lab_pin.sym} 3240 690 0 0 {name=lw28 lab=vss}
T {bb3: 58 um, plate-bias line along 8 unit cells; 5.8 fF} 3260 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 760 0 0 {name=CW15 model=cparasitic C=10.6f spiceprefix=X}
C {lab_pin.sym} 3240 730 0 0 {name=lw29 lab=bb4}
C {lab_pin.sym} 3240 790 0 0 {name=lw30 lab=vss}
T {bb4: 106 um, plate-bias line along 16 unit cells; 10.6 fF} 3260 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 860 0 0 {name=CW16 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3240 830 0 0 {name=lw31 lab=c0}
C {lab_pin.sym} 3240 890 0 0 {name=lw32 lab=vss}
T {c0: 5 um, bank plate, 5 um in each of 1 unit cells; 0.5 fF} 3260 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 960 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 930 0 0 {name=lw33 lab=c1}
C {lab_pin.sym} 3240 990 0 0 {name=lw34 lab=vss}
T {c1: 10 um, bank plate, 5 um in each of 2 unit cells; 1 fF} 3260 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1060 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3240 1030 0 0 {name=lw35 lab=c2}
C {lab_pin.sym} 3240 1090 0 0 {name=lw36 lab=vss}
T {c2: 20 um, bank plate, 5 um in each of 4 unit cells; 2 fF} 3260 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1160 0 0 {name=CW19 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3240 1130 0 0 {name=lw37 lab=c3}
C {lab_pin.sym} 3240 1190 0 0 {name=lw38 lab=vss}
T {c3: 40 um, bank plate, 5 um in each of 8 unit cells; 4 fF} 3260 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1260 0 0 {name=CW20 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3240 1230 0 0 {name=lw39 lab=c4}
C {lab_pin.sym} 3240 1290 0 0 {name=lw40 lab=vss}
T {c4: 80 um, bank plate, 5 um in each of 16 unit cells; 8 fF} 3260 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1360 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3240 1330 0 0 {name=lw41 lab=dsd}
C {lab_pin.sym} 3240 1390 0 0 {name=lw42 lab=vss}
T {dsd: 20 um, as the ILFD's s; 2 fF} 3260 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1460 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3240 1430 0 0 {name=lw43 lab=dvb}
C {lab_pin.sym} 3240 1490 0 0 {name=lw44 lab=vss}
T {dvb: 20 um, as the ILFD's vb run; 2 fF} 3260 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1560 0 0 {name=CW23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3240 1530 0 0 {name=lw45 lab=dvbs}
C {lab_pin.sym} 3240 1590 0 0 {name=lw46 lab=vss}
T {dvbs: 5 um, as the ILFD's vbs; 0.5 fF} 3260 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1660 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3240 1630 0 0 {name=lw47 lab=en}
C {lab_pin.sym} 3240 1690 0 0 {name=lw48 lab=vss}
T {en: 20 um, edge to the tail switch and dummy inverter; 2 fF} 3260 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1760 0 0 {name=CW25 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 3240 1730 0 0 {name=lw49 lab=enb}
C {lab_pin.sym} 3240 1790 0 0 {name=lw50 lab=vss}
T {enb: 15 um, as the ILFD's enb; 1.5 fF} 3260 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1860 0 0 {name=CW26 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 3240 1830 0 0 {name=lw51 lab=gdm}
C {lab_pin.sym} 3240 1890 0 0 {name=lw52 lab=vss}
T {gdm: 15 um, dummy tail gate, as the ILFD's g; 1.5 fF} 3260 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1960 0 0 {name=CW27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 1930 0 0 {name=lw53 lab=ghp}
C {lab_pin.sym} 3240 1990 0 0 {name=lw54 lab=vss}
T {ghp: 10 um, top varactor group's gate, tp side; 1 fF} 3260 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2060 0 0 {name=CW28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 2030 0 0 {name=lw55 lab=ghn}
C {lab_pin.sym} 3240 2090 0 0 {name=lw56 lab=vss}
T {ghn: 10 um, top varactor group's gate, tn side; 1 fF} 3260 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2160 0 0 {name=CW29 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3240 2130 0 0 {name=lw57 lab=tail}
C {lab_pin.sym} 3240 2190 0 0 {name=lw58 lab=vss}
T {tail: 40 um, pair sources to the tail switch; 4 fF} 3260 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2260 0 0 {name=CW30 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 3240 2230 0 0 {name=lw59 lab=tn}
C {lab_pin.sym} 3240 2290 0 0 {name=lw60 lab=vss}
T {tn: 180 um, tank strap as tp, with the run to the dummy and the dummy's copy of the ILFD's 30 um inj route; 18 fF} 3260 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2360 0 0 {name=CW31 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3240 2330 0 0 {name=lw61 lab=tp}
C {lab_pin.sym} 3240 2390 0 0 {name=lw62 lab=vss}
T {tp: 150 um, tank strap over pair, varactor, bank and buffer taps, with the run to the ILFD's inj; 15 fF} 3260 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2460 0 0 {name=CW32 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3240 2430 0 0 {name=lw63 lab=vbm}
C {lab_pin.sym} 3240 2490 0 0 {name=lw64 lab=vss}
T {vbm: 60 um, ladder to the middle group's two bias resistors; 6 fF} 3260 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2560 0 0 {name=CW33 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3240 2530 0 0 {name=lw65 lab=vm}
C {lab_pin.sym} 3240 2590 0 0 {name=lw66 lab=vss}
T {vm: 250 um, along the five bank bits and the ladder; 25 fF} 3260 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2660 0 0 {name=CW34 model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 3240 2630 0 0 {name=lw67 lab=vtune}
C {lab_pin.sym} 3240 2690 0 0 {name=lw68 lab=vss}
T {vtune: 90 um, cell edge along the three varactor groups of both sides; 9 fF} 3260 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2760 0 0 {name=CW35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 2730 0 0 {name=lw69 lab=gmp}
C {lab_pin.sym} 3240 2790 0 0 {name=lw70 lab=vss}
T {gmp: 10 um, middle varactor group's gate, tp side; 1 fF} 3260 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2860 0 0 {name=CW36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 2830 0 0 {name=lw71 lab=gmn}
C {lab_pin.sym} 3240 2890 0 0 {name=lw72 lab=vss}
T {gmn: 10 um, middle varactor group's gate, tn side; 1 fF} 3260 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2960 0 0 {name=CW37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 2930 0 0 {name=lw73 lab=glp}
C {lab_pin.sym} 3240 2990 0 0 {name=lw74 lab=vss}
T {glp: 10 um, low varactor group's gate, tp side; 1 fF} 3260 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 3060 0 0 {name=CW38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 3030 0 0 {name=lw75 lab=gln}
C {lab_pin.sym} 3240 3090 0 0 {name=lw76 lab=vss}
T {gln: 10 um, low varactor group's gate, tn side; 1 fF} 3260 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3240 3160 0 0 {name=CW39 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3240 3130 0 0 {name=lw77 lab=vbl}
C {lab_pin.sym} 3240 3190 0 0 {name=lw78 lab=vss}
T {vbl: 60 um, ladder to the low group's two bias resistors; 6 fF} 3260 3150 0 0 0.15 0.15 {}
