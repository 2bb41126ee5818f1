v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: CML D-latch, transparent while ckp > ckn (qp follows dp), holding while ckn > ckp.
Three-high stack: data and hold pairs on a clock pair on one tail from vbn (k = 10: 1 mA, 1.2 mW).
The clock is DC-coupled: the ILFD's outputs (common mode vdd - 0.05 V, 0.3-0.45 V peak a side) or the
previous latch's outputs (common mode about vdd - 0.23 V). The clock pair works as a pair of switches in
triode; the off side is cut because the tail node sits a data-pair Vgs below the high data level.
An AC-coupled clock was tried first and dropped: its baseline wanders for several ns after a reset
release (Radtank design notes, "Divider chain below the ILFD"). rstb = 0 pulls qp to about 0.25 V and leaves qn high, whatever
the clock does, so a chain released from reset starts in a known phase.} -400 -900 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=ckn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=rstb}
C {opin.sym} -250 -600 0 0 {name=p6 lab=qp}
C {opin.sym} -250 -570 0 0 {name=p7 lab=qn}
C {ipin.sym} -400 -450 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=2e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, about 520 Ohm (1.85 sq + contacts): 0.45 V swing at 0.9 mA; tau with ~90 fF is 47 ps against
118 ps half-period at 4.25 GHz} 40 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=2e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 340 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l4 lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data pair, 24u: 20-40 uA/um keeps Vgs near 0.6 V with the body effect, so sd (and the tail node)
sits high and the off clock switch is cut; 8u did not regenerate, 16u lost the second divider at ss
with a 0.25 V clock} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=sd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data pair, as M1} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=sd}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold pair, 24u as the data pair: gm*R about 2.5 at half the tail current,
so the held state regenerates within a half-period} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=sh}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold pair, as M3} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 920 30 0 0 {name=l19 lab=sh}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch to the data pair, 16u: low on-resistance at Vds near 0.05 V
carrying the whole 1 mA; gate to 1.5 V peak, |Vgs| and |Vgd| under 1.2 V} 190 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 270 0 0 {name=l21 lab=sd}
C {lab_pin.sym} 130 300 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 170 330 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 170 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch to the hold pair, as M5} 790 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 270 0 0 {name=l25 lab=sh}
C {lab_pin.sym} 730 300 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 770 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 770 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, k = 10 of the vbn diode (2u/0.5u at 100 uA): 1 mA; the tail node sits near 0.45 V} 490 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 570 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 430 600 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 470 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter, rst = not rstb: drives only M10's gate} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=rstb}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=rst}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter, nmos} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 1220 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset pull-down, 4u: about 150 Ohm against the 520 Ohm load, qp near 0.25 V in reset
even while the tail current also flows into qp} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=qp}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of M10 on qn, always off: equal loads on qp and qn keep the duty cycle} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l45 lab=qn}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l48 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 2140 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -740 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -770 0 0 {name=lw1 lab=ckn}
C {lab_pin.sym} 2140 -710 0 0 {name=lw2 lab=vss}
T {ckn: 10 um, clock gate; 1 fF} 2160 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -640 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -670 0 0 {name=lw3 lab=ckp}
C {lab_pin.sym} 2140 -610 0 0 {name=lw4 lab=vss}
T {ckp: 10 um, clock gate; 1 fF} 2160 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -540 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -570 0 0 {name=lw5 lab=dn}
C {lab_pin.sym} 2140 -510 0 0 {name=lw6 lab=vss}
T {dn: 10 um, data gate; 1 fF} 2160 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -440 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -470 0 0 {name=lw7 lab=dp}
C {lab_pin.sym} 2140 -410 0 0 {name=lw8 lab=vss}
T {dp: 10 um, data gate; 1 fF} 2160 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -340 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2140 -370 0 0 {name=lw9 lab=qn}
C {lab_pin.sym} 2140 -310 0 0 {name=lw10 lab=vss}
T {qn: 40 um, as qp; 4 fF} 2160 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -240 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2140 -270 0 0 {name=lw11 lab=qp}
C {lab_pin.sym} 2140 -210 0 0 {name=lw12 lab=vss}
T {qp: 40 um, load, pairs and reset device, with the run to the next latch or divider; 4 fF} 2160 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -140 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -170 0 0 {name=lw13 lab=rst}
C {lab_pin.sym} 2140 -110 0 0 {name=lw14 lab=vss}
T {rst: 10 um, inverter to the reset device; 1 fF} 2160 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -40 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -70 0 0 {name=lw15 lab=rstb}
C {lab_pin.sym} 2140 -10 0 0 {name=lw16 lab=vss}
T {rstb: 10 um, edge to the inverter; 1 fF} 2160 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 60 0 0 {name=CW9 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2140 30 0 0 {name=lw17 lab=sd}
C {lab_pin.sym} 2140 90 0 0 {name=lw18 lab=vss}
T {sd: 8 um, data pair sources to the clock switch; 0.8 fF} 2160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 160 0 0 {name=CW10 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2140 130 0 0 {name=lw19 lab=sh}
C {lab_pin.sym} 2140 190 0 0 {name=lw20 lab=vss}
T {sh: 8 um, hold pair sources to the clock switch; 0.8 fF} 2160 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 260 0 0 {name=CW11 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2140 230 0 0 {name=lw21 lab=tail}
C {lab_pin.sym} 2140 290 0 0 {name=lw22 lab=vss}
T {tail: 8 um, clock pair to the tail; 0.8 fF} 2160 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 360 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 330 0 0 {name=lw23 lab=vbn}
C {lab_pin.sym} 2140 390 0 0 {name=lw24 lab=vss}
T {vbn: 10 um, edge to the tail gate; 1 fF} 2160 350 0 0 0.15 0.15 {}
