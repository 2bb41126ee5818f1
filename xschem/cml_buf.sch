v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_buf: Radtank output buffer, tank (tp/tn) to the serializer's clock input (60 fF a side).
Inputs AC-coupled (the tank sits at 0.6 V, too low for an NMOS pair over a tail), gates at 0.86 V,
rppd loads, tail k = 40 from vbn (4 mA); en = 0 grounds the tail gate and the gate bias.} -600 -600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -450 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -410 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -370 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -330 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -290 0 0 {name=p5 lab=vbn}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=en}
C {iopin.sym} -600 -210 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -170 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MIE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {enable inverter, small: drives two gates} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MIE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
T {enable inverter} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=en}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=vss}
T {passes vbn to the tail gate when en = 1
(no DC current, 0.5 V of gate drive)} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 320 -120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l16 lab=vss}
T {grounds the tail gate when en = 0} 340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=CG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 500 -270 0 0 {name=l18 lab=vss}
T {150 fF: holds the tail gate against the
tail node's 2f ripple through Cgd} 520 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MT l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l19 lab=t}
C {lab_pin.sym} 480 -100 0 0 {name=l20 lab=vg}
C {lab_pin.sym} 520 -70 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l22 lab=vss}
T {tail k = 40 of the vbn diode (2u/0.5u, 100 uA): 4 mA,
I*R = 0.42 V a side, 1.0-1.2 Vppd into 60 fF} 540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 820 -270 0 0 {name=l25 lab=vb1}
C {lab_pin.sym} 820 -300 0 0 {name=l26 lab=vdd}
T {switches the gate-bias divider (30 mV drop)} 840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RB1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l27 lab=vb1}
C {lab_pin.sym} 1000 -270 0 0 {name=l28 lab=vgb}
T {divider 20:56, 60 uA: gates at 0.86 V,
tail node at 0.12 V DC} 1020 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RB2 w=1e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l29 lab=vgb}
C {lab_pin.sym} 1000 -70 0 0 {name=l30 lab=vss}
T {lower leg} 1020 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -100 0 0 {name=CGB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -130 0 0 {name=l31 lab=vgb}
C {lab_pin.sym} 1150 -70 0 0 {name=l32 lab=vss}
T {150 fF: AC ground for the gate resistors} 1170 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=gp}
T {150 fF coupling, 4x the pair's gate:
0.8 of the tank swing reaches the gate} 20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 200 230 0 0 {name=l36 lab=gn}
T {as CP} 220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RGP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=gp}
C {lab_pin.sym} 0 430 0 0 {name=l38 lab=vgb}
T {21 kohm gate bias: loads the tank
less than the coil's own loss by 30x} 20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RGN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l39 lab=gn}
C {lab_pin.sym} 200 430 0 0 {name=l40 lab=vgb}
T {as RGP} 220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 480 300 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 520 330 0 0 {name=l43 lab=t}
C {lab_pin.sym} 520 300 0 0 {name=l44 lab=vss}
T {pair: 20u switches 4 mA fully on 0.5 V of gate swing;
its 35 fF drain adds to the 60 fF load} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 820 330 0 0 {name=l47 lab=t}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=vss}
T {as M1} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R1 w=4e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 500 130 0 0 {name=l50 lab=outn}
T {about 110 ohm: RC with 95 fF = 10 ps, pole at 15 GHz,
output common mode 0.85-1.0 V} 520 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R2 w=4e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 800 130 0 0 {name=l52 lab=outp}
T {as R1} 820 100 0 0 0.2 0.2 {}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 1770 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1770 -440 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 -470 0 0 {name=lw1 lab=en}
C {lab_pin.sym} 1770 -410 0 0 {name=lw2 lab=vss}
T {en: 10 um, edge to the inverter and pass; 1 fF} 1790 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 -340 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 -370 0 0 {name=lw3 lab=enb}
C {lab_pin.sym} 1770 -310 0 0 {name=lw4 lab=vss}
T {enb: 10 um, inverter to two gates; 1 fF} 1790 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 -240 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 -270 0 0 {name=lw5 lab=gn}
C {lab_pin.sym} 1770 -210 0 0 {name=lw6 lab=vss}
T {gn: 10 um, as gp; 1 fF} 1790 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 -140 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 -170 0 0 {name=lw7 lab=gp}
C {lab_pin.sym} 1770 -110 0 0 {name=lw8 lab=vss}
T {gp: 10 um, coupling cap to the gate and bias resistor; 1 fF} 1790 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 -40 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 -70 0 0 {name=lw9 lab=inn}
C {lab_pin.sym} 1770 -10 0 0 {name=lw10 lab=vss}
T {inn: 10 um, edge to the coupling cap; 1 fF} 1790 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 60 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=lw11 lab=inp}
C {lab_pin.sym} 1770 90 0 0 {name=lw12 lab=vss}
T {inp: 10 um, edge to the coupling cap; 1 fF} 1790 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 160 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1770 130 0 0 {name=lw13 lab=outn}
C {lab_pin.sym} 1770 190 0 0 {name=lw14 lab=vss}
T {outn: 20 um, as outp; 2 fF} 1790 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 260 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1770 230 0 0 {name=lw15 lab=outp}
C {lab_pin.sym} 1770 290 0 0 {name=lw16 lab=vss}
T {outp: 20 um, loads and drains to the cell edge (the serializer's 20 fF wire is the bench's); 2 fF} 1790 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 360 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1770 330 0 0 {name=lw17 lab=t}
C {lab_pin.sym} 1770 390 0 0 {name=lw18 lab=vss}
T {t: 20 um, pair sources to the tail; 2 fF} 1790 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 460 0 0 {name=CW10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1770 430 0 0 {name=lw19 lab=vb1}
C {lab_pin.sym} 1770 490 0 0 {name=lw20 lab=vss}
T {vb1: 5 um, pass device to the divider; 0.5 fF} 1790 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 560 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 530 0 0 {name=lw21 lab=vbn}
C {lab_pin.sym} 1770 590 0 0 {name=lw22 lab=vss}
T {vbn: 10 um, edge to the tail pass; 1 fF} 1790 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 660 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1770 630 0 0 {name=lw23 lab=vg}
C {lab_pin.sym} 1770 690 0 0 {name=lw24 lab=vss}
T {vg: 10 um, tail gate; 1 fF} 1790 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1770 760 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1770 730 0 0 {name=lw25 lab=vgb}
C {lab_pin.sym} 1770 790 0 0 {name=lw26 lab=vss}
T {vgb: 20 um, bias divider to both gate resistors; 2 fF} 1790 750 0 0 0.15 0.15 {}
