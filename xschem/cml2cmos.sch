v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML (common mode about vdd - 0.23 V, 0.2-0.25 V a side) to rail-to-rail, up to 1.06 GHz.
DC-coupled, so that the output in reset is known (low: inp is the reset-low qp) and the first edge
after release is a rising one. An NMOS pair with PMOS diode loads feeds two current-mirror outputs of
opposite sense (oa high when inp is high, ob high when inn is high). Each output pulls up through one
mirror and down through two, so each alone has a skewed duty cycle; the weak cross-coupled pair on
a1/b1 averages the two, and the duty cycle stays within 50 +- 2.5% over the corners.
The tail is biased locally (no vbn port): about 30 uA through R1 into M14, times 5 in M13.
out = oa (follows inp). About 0.75 mW at 1.06 GHz (tt), most of it the 150 uA pair and its mirrors.} -400 -900 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -250 -600 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -510 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias resistor, about 20 kOhm: 30 uA into M14} -260 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, the vbn convention's 2u/0.5u} -260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 270 0 0 {name=l3 lab=nb}
C {lab_pin.sym} -320 300 0 0 {name=l4 lab=nb}
C {lab_pin.sym} -280 330 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -280 300 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=M13 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 5 x M14: about 150 uA; Vds near 0.3 V at the lowest input common mode (ss)} 190 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 570 0 0 {name=l7 lab=s}
C {lab_pin.sym} 130 600 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 170 630 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 170 600 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 4u: switches the 150 uA fully with the 0.4-0.5 V differential input} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=x1}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=s}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, as M1} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 280 300 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 320 330 0 0 {name=l17 lab=s}
C {lab_pin.sym} 320 300 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, 2u: x1 near 0.6 V, keeps M1 saturated} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=x1}
C {lab_pin.sym} 20 30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 20 0 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, as M3} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=x2}
C {lab_pin.sym} 320 30 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 320 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {oa pull-up, 1.5 x M3: 225 uA into about 10 fF, 50 ps edges} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=x1}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=oa}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies the inn side into M7, 1.5 x M4} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=y2}
C {lab_pin.sym} 920 0 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS mirror diode, 1.5u} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l35 lab=y2}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=y2}
C {lab_pin.sym} 920 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {oa pull-down, 1 x M7} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=oa}
C {lab_pin.sym} 580 300 0 0 {name=l40 lab=y2}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ob pull-up, as M5 on the inn side} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l44 lab=x2}
C {lab_pin.sym} 1220 30 0 0 {name=l45 lab=ob}
C {lab_pin.sym} 1220 0 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies the inp side into M11, as M6} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l48 lab=x1}
C {lab_pin.sym} 1520 30 0 0 {name=l49 lab=y1}
C {lab_pin.sym} 1520 0 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS mirror diode, as M7} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=y1}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=y1}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ob pull-down, as M8} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l55 lab=ob}
C {lab_pin.sym} 1180 300 0 0 {name=l56 lab=y1}
C {lab_pin.sym} 1220 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter oa to a1, 2u/1u: trip near 0.55 V, restores the mirror outputs' slow tails} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l60 lab=oa}
C {lab_pin.sym} 20 930 0 0 {name=l61 lab=a1}
C {lab_pin.sym} 20 900 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter oa to a1, nmos} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l63 lab=a1}
C {lab_pin.sym} -20 1200 0 0 {name=l64 lab=oa}
C {lab_pin.sym} 20 1230 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter ob to b1, as M15} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l68 lab=ob}
C {lab_pin.sym} 320 930 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 320 900 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter ob to b1, nmos} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 0 {name=l71 lab=b1}
C {lab_pin.sym} 280 1200 0 0 {name=l72 lab=ob}
C {lab_pin.sym} 320 1230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper b1 to a1, about 1/3 of M15/M16: weak enough to be overdriven,
strong enough to pull a1 and b1 edges together} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l76 lab=b1}
C {lab_pin.sym} 620 930 0 0 {name=l77 lab=a1}
C {lab_pin.sym} 620 900 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper b1 to a1, nmos} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l79 lab=a1}
C {lab_pin.sym} 580 1200 0 0 {name=l80 lab=b1}
C {lab_pin.sym} 620 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper a1 to b1, as M19} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l84 lab=a1}
C {lab_pin.sym} 920 930 0 0 {name=l85 lab=b1}
C {lab_pin.sym} 920 900 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper a1 to b1, nmos} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 0 {name=l87 lab=b1}
C {lab_pin.sym} 880 1200 0 0 {name=l88 lab=a1}
C {lab_pin.sym} 920 1230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M23 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output driver a1 to out, 4u/2u: a TSPC clock (about 5 fF) plus wire, 30 ps edges} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l92 lab=a1}
C {lab_pin.sym} 1220 930 0 0 {name=l93 lab=out}
C {lab_pin.sym} 1220 900 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver, nmos} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l95 lab=out}
C {lab_pin.sym} 1180 1200 0 0 {name=l96 lab=a1}
C {lab_pin.sym} 1220 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M25 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy driver on b1, as M23: b1 loaded as a1 is} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l100 lab=b1}
C {lab_pin.sym} 1520 930 0 0 {name=l101 lab=bd}
C {lab_pin.sym} 1520 900 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy driver, nmos} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 0 {name=l103 lab=bd}
C {lab_pin.sym} 1480 1200 0 0 {name=l104 lab=b1}
C {lab_pin.sym} 1520 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l106 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 2140 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -740 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -770 0 0 {name=lw1 lab=a1}
C {lab_pin.sym} 2140 -710 0 0 {name=lw2 lab=vss}
T {a1: 10 um, latch node and output inverter; 1 fF} 2160 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -640 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -670 0 0 {name=lw3 lab=b1}
C {lab_pin.sym} 2140 -610 0 0 {name=lw4 lab=vss}
T {b1: 10 um, as a1; 1 fF} 2160 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -540 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2140 -570 0 0 {name=lw5 lab=bd}
C {lab_pin.sym} 2140 -510 0 0 {name=lw6 lab=vss}
T {bd: 5 um, dummy inverter output; 0.5 fF} 2160 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -440 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -470 0 0 {name=lw7 lab=inn}
C {lab_pin.sym} 2140 -410 0 0 {name=lw8 lab=vss}
T {inn: 10 um, edge to the input pair; 1 fF} 2160 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -340 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 -370 0 0 {name=lw9 lab=inp}
C {lab_pin.sym} 2140 -310 0 0 {name=lw10 lab=vss}
T {inp: 10 um, edge to the input pair; 1 fF} 2160 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -240 0 0 {name=CW6 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2140 -270 0 0 {name=lw11 lab=nb}
C {lab_pin.sym} 2140 -210 0 0 {name=lw12 lab=vss}
T {nb: 6 um, bias diode; 0.6 fF} 2160 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -140 0 0 {name=CW7 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2140 -170 0 0 {name=lw13 lab=oa}
C {lab_pin.sym} 2140 -110 0 0 {name=lw14 lab=vss}
T {oa: 8 um, stage output; 0.8 fF} 2160 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -40 0 0 {name=CW8 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2140 -70 0 0 {name=lw15 lab=ob}
C {lab_pin.sym} 2140 -10 0 0 {name=lw16 lab=vss}
T {ob: 8 um, stage output; 0.8 fF} 2160 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 60 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2140 30 0 0 {name=lw17 lab=out}
C {lab_pin.sym} 2140 90 0 0 {name=lw18 lab=vss}
T {out: 20 um, output to the edge (TSPC clock); 2 fF} 2160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 160 0 0 {name=CW10 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2140 130 0 0 {name=lw19 lab=s}
C {lab_pin.sym} 2140 190 0 0 {name=lw20 lab=vss}
T {s: 6 um, input pair sources; 0.6 fF} 2160 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 260 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 230 0 0 {name=lw21 lab=x1}
C {lab_pin.sym} 2140 290 0 0 {name=lw22 lab=vss}
T {x1: 10 um, diode and three mirror gates; 1 fF} 2160 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 360 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2140 330 0 0 {name=lw23 lab=x2}
C {lab_pin.sym} 2140 390 0 0 {name=lw24 lab=vss}
T {x2: 10 um, as x1; 1 fF} 2160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 460 0 0 {name=CW13 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2140 430 0 0 {name=lw25 lab=y1}
C {lab_pin.sym} 2140 490 0 0 {name=lw26 lab=vss}
T {y1: 6 um, mirror; 0.6 fF} 2160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 560 0 0 {name=CW14 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2140 530 0 0 {name=lw27 lab=y2}
C {lab_pin.sym} 2140 590 0 0 {name=lw28 lab=vss}
T {y2: 6 um, mirror; 0.6 fF} 2160 550 0 0 0.15 0.15 {}
