v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: rppd-set beta multiplier (M1, M2 = 4 x M1, R1 in M2's source), PMOS mirror outputs.
I_core = 2/(un Cox W/L R1^2) (1 - 1/sqrt(4))^2 = 50 uA a branch at tt; outputs 100 uA into the vbn diode,
100 uA into the vb diode, 50 uA out of ibias. en = 0: pbias to vdd, vbn vb ng to vss, start-up off, no current.
Start-up: MS1 (weak) pulls st high while vbn is low; MS3 then pulls pbias down until vbn rises and MS2 clears st.} -400 -560 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {opin.sym} -300 -400 0 0 {name=p2 lab=vbn}
C {opin.sym} -300 -370 0 0 {name=p3 lab=vb}
C {opin.sym} -300 -340 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -370 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {core diode, 2 units of 8u/1u = 25 uA each: Vsg ~0.6 V, long l for mirror accuracy} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {mirror into M1, equal to MP1 (1:1 loop)} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ng}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=1u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {4 units: 100 uA into the vbn diode} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=1u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {4 units: 100 uA into the vb diode} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP5 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {2 units: 50 uA sourced into the pump's diode} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPen l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: ties pbias to vdd, all PMOS off} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb inverter, minimum-ish} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MS1 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up pull-up, weak (long): well under 1 uA, so MS2 wins once vbn is up} 1440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=st}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {beta-multiplier unit, 16u/1u: moderate inversion at 50 uA, long l against Vth roll-off} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=ng}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M2 l=1u w=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {K = 4 units of M1: Vgs difference set across R1} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R1 w=2e-6 l=12.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the core current: 35 + 260*12.8/2.006 = 1.69 kOhm -> 50 uA at tt (tuned by bench); w = 2u for matching} 240 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 470 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 200 530 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNvbn l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vbn reference diode, 2u/0.5u at 100 uA (CML tails: w = k*2u, l = 0.5u)} 440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 380 300 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNvb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vb reference diode, 1u/0.13u at 100 uA (ILFD tail mirror)} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l47 lab=vb}
C {lab_pin.sym} 580 300 0 0 {name=l48 lab=vb}
C {lab_pin.sym} 620 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: ng to vss} 840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l51 lab=ng}
C {lab_pin.sym} 780 300 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 820 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: vbn to vss (CML tails off)} 1040 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 980 300 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1020 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNd3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: vb to vss (ILFD tail off)} 1240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 1180 300 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1220 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enb inverter} 1440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 270 0 0 {name=l63 lab=enb}
C {lab_pin.sym} 1380 300 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1420 330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up sense: vbn up (~0.5 V) pulls st low, many times MS1's current} 1640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l67 lab=st}
C {lab_pin.sym} 1580 300 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1620 330 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick: pulls pbias down while st is high, tens of uA} 1840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 1780 300 0 0 {name=l72 lab=st}
C {lab_pin.sym} 1820 330 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: st to vss, no start-up kick} 2040 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l75 lab=st}
C {lab_pin.sym} 1980 300 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 2020 330 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C1 model=cap_cmim w=25.4e-6 l=25.4e-6 m=1 spiceprefix=X}
T {~0.97 pF on vbn: holds the CML tails' gate against drain kick-back} 440 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 400 630 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C2 model=cap_cmim w=25.4e-6 l=25.4e-6 m=1 spiceprefix=X}
T {~0.97 pF on vb: the ILFD's injection reaches it only through its rppd} 640 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 0 {name=l81 lab=vb}
C {lab_pin.sym} 600 630 0 0 {name=l82 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 2640 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2640 -400 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2640 -430 0 0 {name=lw1 lab=en}
C {lab_pin.sym} 2640 -370 0 0 {name=lw2 lab=vss}
T {en: 10 um, edge; 1 fF} 2660 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 -300 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2640 -330 0 0 {name=lw3 lab=enb}
C {lab_pin.sym} 2640 -270 0 0 {name=lw4 lab=vss}
T {enb: 20 um, inverter to four gates; 2 fF} 2660 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 -200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2640 -230 0 0 {name=lw5 lab=ibias}
C {lab_pin.sym} 2640 -170 0 0 {name=lw6 lab=vss}
T {ibias: 20 um, mirror output to the edge; 2 fF} 2660 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 -100 0 0 {name=CW4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2640 -130 0 0 {name=lw7 lab=ng}
C {lab_pin.sym} 2640 -70 0 0 {name=lw8 lab=vss}
T {ng: 15 um, core; 1.5 fF} 2660 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 0 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 0 {name=lw9 lab=pbias}
C {lab_pin.sym} 2640 30 0 0 {name=lw10 lab=vss}
T {pbias: 30 um, PMOS mirror gates; 3 fF} 2660 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 100 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2640 70 0 0 {name=lw11 lab=s2}
C {lab_pin.sym} 2640 130 0 0 {name=lw12 lab=vss}
T {s2: 5 um, core source to R1; 0.5 fF} 2660 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 200 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2640 170 0 0 {name=lw13 lab=st}
C {lab_pin.sym} 2640 230 0 0 {name=lw14 lab=vss}
T {st: 5 um, start-up; 0.5 fF} 2660 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 300 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 270 0 0 {name=lw15 lab=vb}
C {lab_pin.sym} 2640 330 0 0 {name=lw16 lab=vss}
T {vb: 30 um, as vbn; 3 fF} 2660 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2640 400 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 370 0 0 {name=lw17 lab=vbn}
C {lab_pin.sym} 2640 430 0 0 {name=lw18 lab=vss}
T {vbn: 30 um, mirror output, diode and 1 pF to the edge; 3 fF} 2660 390 0 0 0.15 0.15 {}
