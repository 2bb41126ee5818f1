v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector. Two static flip-flops with D = 1 (master AOI latch M, slave AOI/NOR latch Q),
set on the rising edge of ref (up) and fb (dn); r clears both. r rises when x = nand(qu, qd) falls: the set-to-reset path
(nand, nand3, nor: up and dn both high for about 245 ps at tt) is the up/dn overlap, longer than the pump's switch turn-on, so there is no dead zone.
r falls only once both flip-flops hold their cleared state (clrb = nand4 of the masters' and slaves' inverted nodes; rh
latches r high until then), so an input still high can't set a flip-flop again after the release (T17).
rstb = 0 forces r = 1 and holds both flops cleared. Outputs: up = inv(inv(q)), upb = inv(tg(q)); the always-on
transmission gate stands in for the first inverter so that up and upb switch together.} -400 -300 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 50 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 100 0 0 {name=p3 lab=rstb}
C {opin.sym} -400 150 0 0 {name=p4 lab=up}
C {opin.sym} -400 200 0 0 {name=p5 lab=upb}
C {opin.sym} -400 250 0 0 {name=p6 lab=dn}
C {opin.sym} -400 300 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 350 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p9 lab=vss}
T {up flop, master: mu = not(ref*mbu + r), mbu = not(mu)} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1d lab=mu}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l1s lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vss}
T {series pair 2x min: same pull-down as M3} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l2d lab=a1}
C {lab_pin.sym} 230 0 0 0 {name=l2g lab=mbu}
C {lab_pin.sym} 270 30 0 0 {name=l2s lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l2b lab=vss}
T {series with M1} 290 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3d lab=mu}
C {lab_pin.sym} 480 0 0 0 {name=l3g lab=r}
C {lab_pin.sym} 520 30 0 0 {name=l3s lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l3b lab=vss}
T {reset pull-down; 1u clears mu within the reset pulse} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l4s lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l4g lab=ref}
C {lab_pin.sym} 770 30 0 0 {name=l4d lab=a2}
C {lab_pin.sym} 770 0 0 0 {name=l4b lab=vdd}
T {pull-up in series with M6: 2x of a 1.2u pmos} 790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l5s lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l5g lab=mbu}
C {lab_pin.sym} 1020 30 0 0 {name=l5d lab=a2}
C {lab_pin.sym} 1020 0 0 0 {name=l5b lab=vdd}
T {as M4} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l6s lab=a2}
C {lab_pin.sym} 1230 0 0 0 {name=l6g lab=r}
C {lab_pin.sym} 1270 30 0 0 {name=l6d lab=mu}
C {lab_pin.sym} 1270 0 0 0 {name=l6b lab=vdd}
T {reset blocks the pull-up} 1290 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l7d lab=mbu}
C {lab_pin.sym} 1480 0 0 0 {name=l7g lab=mu}
C {lab_pin.sym} 1520 30 0 0 {name=l7s lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l7b lab=vss}
T {feedback inverter, small: only holds the latch} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l8s lab=vdd}
C {lab_pin.sym} 1730 0 0 0 {name=l8g lab=mu}
C {lab_pin.sym} 1770 30 0 0 {name=l8d lab=mbu}
C {lab_pin.sym} 1770 0 0 0 {name=l8b lab=vdd}
T {2x nmos for equal edges} 1790 -50 0 0 0.2 0.2 {}
T {up flop, slave: qbu = not(ref*mu + qu), qu = nor(qbu, r)} 0 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l9d lab=qbu}
C {lab_pin.sym} -20 250 0 0 {name=l9g lab=ref}
C {lab_pin.sym} 20 280 0 0 {name=l9s lab=b1}
C {lab_pin.sym} 20 250 0 0 {name=l9b lab=vss}
T {set path: ref edge to qbu fall, 2x series} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l10d lab=b1}
C {lab_pin.sym} 230 250 0 0 {name=l10g lab=mu}
C {lab_pin.sym} 270 280 0 0 {name=l10s lab=vss}
C {lab_pin.sym} 270 250 0 0 {name=l10b lab=vss}
T {series with M9} 290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l11d lab=qbu}
C {lab_pin.sym} 480 250 0 0 {name=l11g lab=qu}
C {lab_pin.sym} 520 280 0 0 {name=l11s lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l11b lab=vss}
T {hold only: smallest, light load on qu} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=M12 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l12s lab=vdd}
C {lab_pin.sym} 730 250 0 0 {name=l12g lab=ref}
C {lab_pin.sym} 770 280 0 0 {name=l12d lab=b2}
C {lab_pin.sym} 770 250 0 0 {name=l12b lab=vdd}
T {pulls qbu up when ref falls} 790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=M13 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l13s lab=vdd}
C {lab_pin.sym} 980 250 0 0 {name=l13g lab=mu}
C {lab_pin.sym} 1020 280 0 0 {name=l13d lab=b2}
C {lab_pin.sym} 1020 250 0 0 {name=l13b lab=vdd}
T {pulls qbu up after reset} 1040 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=M14 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 0 {name=l14s lab=b2}
C {lab_pin.sym} 1230 250 0 0 {name=l14g lab=qu}
C {lab_pin.sym} 1270 280 0 0 {name=l14d lab=qbu}
C {lab_pin.sym} 1270 250 0 0 {name=l14b lab=vdd}
T {light load on qu} 1290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l15d lab=qu}
C {lab_pin.sym} 1480 250 0 0 {name=l15g lab=qbu}
C {lab_pin.sym} 1520 280 0 0 {name=l15s lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l15b lab=vss}
T {nor, qu drives ~6 gates: 1u} 1540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 250 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 220 0 0 {name=l16d lab=qu}
C {lab_pin.sym} 1730 250 0 0 {name=l16g lab=r}
C {lab_pin.sym} 1770 280 0 0 {name=l16s lab=vss}
C {lab_pin.sym} 1770 250 0 0 {name=l16b lab=vss}
T {reset edge of qu: sets the pulse end} 1790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M17 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l17s lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l17g lab=qbu}
C {lab_pin.sym} 20 530 0 0 {name=l17d lab=b3}
C {lab_pin.sym} 20 500 0 0 {name=l17b lab=vdd}
T {nor pull-up, 2-stack: 3.2u for the set edge} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=M18 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l18s lab=b3}
C {lab_pin.sym} 230 500 0 0 {name=l18g lab=r}
C {lab_pin.sym} 270 530 0 0 {name=l18d lab=qu}
C {lab_pin.sym} 270 500 0 0 {name=l18b lab=vdd}
T {series with M17} 290 450 0 0 0.2 0.2 {}
T {dn flop: the same as the up flop, clocked by fb (M19-M36)} 500 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M19 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l19d lab=md}
C {lab_pin.sym} 480 500 0 0 {name=l19g lab=fb}
C {lab_pin.sym} 520 530 0 0 {name=l19s lab=c1}
C {lab_pin.sym} 520 500 0 0 {name=l19b lab=vss}
T {as M1} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 0 {name=l20d lab=c1}
C {lab_pin.sym} 730 500 0 0 {name=l20g lab=mbd}
C {lab_pin.sym} 770 530 0 0 {name=l20s lab=vss}
C {lab_pin.sym} 770 500 0 0 {name=l20b lab=vss}
T {as M2} 790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l21d lab=md}
C {lab_pin.sym} 980 500 0 0 {name=l21g lab=r}
C {lab_pin.sym} 1020 530 0 0 {name=l21s lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l21b lab=vss}
T {as M3} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 500 0 0 {name=M22 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 470 0 0 {name=l22s lab=vdd}
C {lab_pin.sym} 1230 500 0 0 {name=l22g lab=fb}
C {lab_pin.sym} 1270 530 0 0 {name=l22d lab=c2}
C {lab_pin.sym} 1270 500 0 0 {name=l22b lab=vdd}
T {as M4} 1290 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M23 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l23s lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l23g lab=mbd}
C {lab_pin.sym} 1520 530 0 0 {name=l23d lab=c2}
C {lab_pin.sym} 1520 500 0 0 {name=l23b lab=vdd}
T {as M5} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 500 0 0 {name=M24 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l24s lab=c2}
C {lab_pin.sym} 1730 500 0 0 {name=l24g lab=r}
C {lab_pin.sym} 1770 530 0 0 {name=l24d lab=md}
C {lab_pin.sym} 1770 500 0 0 {name=l24b lab=vdd}
T {as M6} 1790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l25d lab=mbd}
C {lab_pin.sym} -20 750 0 0 {name=l25g lab=md}
C {lab_pin.sym} 20 780 0 0 {name=l25s lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l25b lab=vss}
T {as M7} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 750 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l26s lab=vdd}
C {lab_pin.sym} 230 750 0 0 {name=l26g lab=md}
C {lab_pin.sym} 270 780 0 0 {name=l26d lab=mbd}
C {lab_pin.sym} 270 750 0 0 {name=l26b lab=vdd}
T {as M8} 290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l27d lab=qbd}
C {lab_pin.sym} 480 750 0 0 {name=l27g lab=fb}
C {lab_pin.sym} 520 780 0 0 {name=l27s lab=d1}
C {lab_pin.sym} 520 750 0 0 {name=l27b lab=vss}
T {as M9} 540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 750 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 720 0 0 {name=l28d lab=d1}
C {lab_pin.sym} 730 750 0 0 {name=l28g lab=md}
C {lab_pin.sym} 770 780 0 0 {name=l28s lab=vss}
C {lab_pin.sym} 770 750 0 0 {name=l28b lab=vss}
T {as M10} 790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l29d lab=qbd}
C {lab_pin.sym} 980 750 0 0 {name=l29g lab=qd}
C {lab_pin.sym} 1020 780 0 0 {name=l29s lab=vss}
C {lab_pin.sym} 1020 750 0 0 {name=l29b lab=vss}
T {as M11} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 750 0 0 {name=M30 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 720 0 0 {name=l30s lab=vdd}
C {lab_pin.sym} 1230 750 0 0 {name=l30g lab=fb}
C {lab_pin.sym} 1270 780 0 0 {name=l30d lab=d2}
C {lab_pin.sym} 1270 750 0 0 {name=l30b lab=vdd}
T {as M12} 1290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=M31 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l31s lab=vdd}
C {lab_pin.sym} 1480 750 0 0 {name=l31g lab=md}
C {lab_pin.sym} 1520 780 0 0 {name=l31d lab=d2}
C {lab_pin.sym} 1520 750 0 0 {name=l31b lab=vdd}
T {as M13} 1540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 750 0 0 {name=M32 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 720 0 0 {name=l32s lab=d2}
C {lab_pin.sym} 1730 750 0 0 {name=l32g lab=qd}
C {lab_pin.sym} 1770 780 0 0 {name=l32d lab=qbd}
C {lab_pin.sym} 1770 750 0 0 {name=l32b lab=vdd}
T {as M14} 1790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l33d lab=qd}
C {lab_pin.sym} -20 1000 0 0 {name=l33g lab=qbd}
C {lab_pin.sym} 20 1030 0 0 {name=l33s lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l33b lab=vss}
T {as M15} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l34d lab=qd}
C {lab_pin.sym} 230 1000 0 0 {name=l34g lab=r}
C {lab_pin.sym} 270 1030 0 0 {name=l34s lab=vss}
C {lab_pin.sym} 270 1000 0 0 {name=l34b lab=vss}
T {as M16} 290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=M35 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l35s lab=vdd}
C {lab_pin.sym} 480 1000 0 0 {name=l35g lab=qbd}
C {lab_pin.sym} 520 1030 0 0 {name=l35d lab=d3}
C {lab_pin.sym} 520 1000 0 0 {name=l35b lab=vdd}
T {as M17} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=M36 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 0 {name=l36s lab=d3}
C {lab_pin.sym} 730 1000 0 0 {name=l36g lab=r}
C {lab_pin.sym} 770 1030 0 0 {name=l36d lab=qd}
C {lab_pin.sym} 770 1000 0 0 {name=l36b lab=vdd}
T {as M18} 790 950 0 0 0.2 0.2 {}
T {reset: x = nand(qu, qd) starts it; r = nand3(x, rstb, rh); rh = nand(clrb, r) holds r high until clrb = nand4(mbu, qbu, mbd, qbd)
falls, i.e. until both flip-flops, masters and slaves, are cleared (T17). No added delay in the set-to-reset path (about 200 ps).} 1000 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l37d lab=x}
C {lab_pin.sym} 980 1000 0 0 {name=l37g lab=qu}
C {lab_pin.sym} 1020 1030 0 0 {name=l37s lab=e1}
C {lab_pin.sym} 1020 1000 0 0 {name=l37b lab=vss}
T {nand x: series 2u, fast fall starts the reset} 1040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1000 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 970 0 0 {name=l38d lab=e1}
C {lab_pin.sym} 1230 1000 0 0 {name=l38g lab=qd}
C {lab_pin.sym} 1270 1030 0 0 {name=l38s lab=vss}
C {lab_pin.sym} 1270 1000 0 0 {name=l38b lab=vss}
T {series with M37; same load on qu and qd} 1290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l39s lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l39g lab=qu}
C {lab_pin.sym} 1520 1030 0 0 {name=l39d lab=x}
C {lab_pin.sym} 1520 1000 0 0 {name=l39b lab=vdd}
T {nand pull-up} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1000 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 0 {name=l40s lab=vdd}
C {lab_pin.sym} 1730 1000 0 0 {name=l40g lab=qd}
C {lab_pin.sym} 1770 1030 0 0 {name=l40d lab=x}
C {lab_pin.sym} 1770 1000 0 0 {name=l40b lab=vdd}
T {nand pull-up} 1790 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M41 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l41d lab=r}
C {lab_pin.sym} -20 1250 0 0 {name=l41g lab=x}
C {lab_pin.sym} 20 1280 0 0 {name=l41s lab=g1}
C {lab_pin.sym} 20 1250 0 0 {name=l41b lab=vss}
T {r = nand3(x, rstb, rh); x on top at 6u, as in the old nand2, so x and r carry their old loads and the up/dn overlap stays 240-250 ps at tt} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1250 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1220 0 0 {name=l42d lab=g1}
C {lab_pin.sym} 230 1250 0 0 {name=l42g lab=rstb}
C {lab_pin.sym} 270 1280 0 0 {name=l42s lab=g2}
C {lab_pin.sym} 270 1250 0 0 {name=l42b lab=vss}
T {series with M41; 4u: the release waits for clrb anyway, so its speed is not timed, and less drain on the stack} 290 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1250 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l43s lab=vdd}
C {lab_pin.sym} 480 1250 0 0 {name=l43g lab=x}
C {lab_pin.sym} 520 1280 0 0 {name=l43d lab=r}
C {lab_pin.sym} 520 1250 0 0 {name=l43b lab=vdd}
T {r rise = reset start: 3u} 540 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1250 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1220 0 0 {name=l44s lab=vdd}
C {lab_pin.sym} 730 1250 0 0 {name=l44g lab=rstb}
C {lab_pin.sym} 770 1280 0 0 {name=l44d lab=r}
C {lab_pin.sym} 770 1250 0 0 {name=l44b lab=vdd}
T {rstb = 0 holds r high} 790 1200 0 0 0.2 0.2 {}
T {outputs: up = inv(inv(qu)), upb = inv(tg(qu)); dn, dnb likewise from qd} 1000 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l45d lab=h1}
C {lab_pin.sym} 980 1250 0 0 {name=l45g lab=qu}
C {lab_pin.sym} 1020 1280 0 0 {name=l45s lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=l45b lab=vss}
T {first inverter, min: light load on qu} 1040 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1250 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1220 0 0 {name=l46s lab=vdd}
C {lab_pin.sym} 1230 1250 0 0 {name=l46g lab=qu}
C {lab_pin.sym} 1270 1280 0 0 {name=l46d lab=h1}
C {lab_pin.sym} 1270 1250 0 0 {name=l46b lab=vdd}
T {2x nmos} 1290 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l47d lab=up}
C {lab_pin.sym} 1480 1250 0 0 {name=l47g lab=h1}
C {lab_pin.sym} 1520 1280 0 0 {name=l47s lab=vss}
C {lab_pin.sym} 1520 1250 0 0 {name=l47b lab=vss}
T {output driver: the pump's gating gates, ~10 fF} 1540 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1250 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1220 0 0 {name=l48s lab=vdd}
C {lab_pin.sym} 1730 1250 0 0 {name=l48g lab=h1}
C {lab_pin.sym} 1770 1280 0 0 {name=l48d lab=up}
C {lab_pin.sym} 1770 1250 0 0 {name=l48b lab=vdd}
T {2x nmos} 1790 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l49d lab=qu}
C {lab_pin.sym} -20 1500 0 0 {name=l49g lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l49s lab=h2}
C {lab_pin.sym} 20 1500 0 0 {name=l49b lab=vss}
T {always-on tg: delay of one min inverter} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1500 0 0 {name=M50 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1470 0 0 {name=l50s lab=h2}
C {lab_pin.sym} 230 1500 0 0 {name=l50g lab=vss}
C {lab_pin.sym} 270 1530 0 0 {name=l50d lab=qu}
C {lab_pin.sym} 270 1500 0 0 {name=l50b lab=vdd}
T {tg pmos half} 290 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l51d lab=upb}
C {lab_pin.sym} 480 1500 0 0 {name=l51g lab=h2}
C {lab_pin.sym} 520 1530 0 0 {name=l51s lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l51b lab=vss}
T {as M47} 540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1500 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1470 0 0 {name=l52s lab=vdd}
C {lab_pin.sym} 730 1500 0 0 {name=l52g lab=h2}
C {lab_pin.sym} 770 1530 0 0 {name=l52d lab=upb}
C {lab_pin.sym} 770 1500 0 0 {name=l52b lab=vdd}
T {as M48} 790 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l53d lab=i1}
C {lab_pin.sym} 980 1500 0 0 {name=l53g lab=qd}
C {lab_pin.sym} 1020 1530 0 0 {name=l53s lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l53b lab=vss}
T {as M45} 1040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=M54 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1470 0 0 {name=l54s lab=vdd}
C {lab_pin.sym} 1230 1500 0 0 {name=l54g lab=qd}
C {lab_pin.sym} 1270 1530 0 0 {name=l54d lab=i1}
C {lab_pin.sym} 1270 1500 0 0 {name=l54b lab=vdd}
T {as M46} 1290 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l55d lab=dn}
C {lab_pin.sym} 1480 1500 0 0 {name=l55g lab=i1}
C {lab_pin.sym} 1520 1530 0 0 {name=l55s lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l55b lab=vss}
T {as M47} 1540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1500 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1470 0 0 {name=l56s lab=vdd}
C {lab_pin.sym} 1730 1500 0 0 {name=l56g lab=i1}
C {lab_pin.sym} 1770 1530 0 0 {name=l56d lab=dn}
C {lab_pin.sym} 1770 1500 0 0 {name=l56b lab=vdd}
T {as M48} 1790 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l57d lab=qd}
C {lab_pin.sym} -20 1750 0 0 {name=l57g lab=vdd}
C {lab_pin.sym} 20 1780 0 0 {name=l57s lab=i2}
C {lab_pin.sym} 20 1750 0 0 {name=l57b lab=vss}
T {as M49} 40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1750 0 0 {name=M58 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1720 0 0 {name=l58s lab=i2}
C {lab_pin.sym} 230 1750 0 0 {name=l58g lab=vss}
C {lab_pin.sym} 270 1780 0 0 {name=l58d lab=qd}
C {lab_pin.sym} 270 1750 0 0 {name=l58b lab=vdd}
T {as M50} 290 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1750 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1720 0 0 {name=l59d lab=dnb}
C {lab_pin.sym} 480 1750 0 0 {name=l59g lab=i2}
C {lab_pin.sym} 520 1780 0 0 {name=l59s lab=vss}
C {lab_pin.sym} 520 1750 0 0 {name=l59b lab=vss}
T {as M51} 540 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1750 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1720 0 0 {name=l60s lab=vdd}
C {lab_pin.sym} 730 1750 0 0 {name=l60g lab=i2}
C {lab_pin.sym} 770 1780 0 0 {name=l60d lab=dnb}
C {lab_pin.sym} 770 1750 0 0 {name=l60b lab=vdd}
T {as M52} 790 1700 0 0 0.2 0.2 {}
T {reset release: held until both flip-flops are cleared (Radtank design review, T17). clrb = nand4(mbu, qbu, mbd, qbd) is low only when
both masters (mb = 1) and both slaves (qb = 1) hold the cleared state, which an input still high can no longer set; rh = nand(clrb, r)
latches r high from its rise until then. The release follows the slowest flip-flop at any mismatch, and the up/dn overlap is unchanged (r rises as before).} 0 1900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2050 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2020 0 0 {name=l61d lab=clrb}
C {lab_pin.sym} -20 2050 0 0 {name=l61g lab=qbd}
C {lab_pin.sym} 20 2080 0 0 {name=l61s lab=k1}
C {lab_pin.sym} 20 2050 0 0 {name=l61b lab=vss}
T {nand4: 4 in series of 1u, about 1.2 fF on each flip-flop node (qb is on the set path: +7 ps, the same on both sides); the stack sets a high threshold, so clrb falls only with all four near vdd} 40 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2050 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 2020 0 0 {name=l62d lab=k1}
C {lab_pin.sym} 230 2050 0 0 {name=l62g lab=qbu}
C {lab_pin.sym} 270 2080 0 0 {name=l62s lab=k2}
C {lab_pin.sym} 270 2050 0 0 {name=l62b lab=vss}
T {series with M61 (slaves nearest clrb: they clear last)} 290 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2050 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2020 0 0 {name=l63d lab=k2}
C {lab_pin.sym} 480 2050 0 0 {name=l63g lab=mbd}
C {lab_pin.sym} 520 2080 0 0 {name=l63s lab=k3}
C {lab_pin.sym} 520 2050 0 0 {name=l63b lab=vss}
T {series with M61} 540 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2050 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2020 0 0 {name=l64d lab=k3}
C {lab_pin.sym} 730 2050 0 0 {name=l64g lab=mbu}
C {lab_pin.sym} 770 2080 0 0 {name=l64s lab=vss}
C {lab_pin.sym} 770 2050 0 0 {name=l64b lab=vss}
T {series with M61} 790 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2050 0 0 {name=M65 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2020 0 0 {name=l65s lab=vdd}
C {lab_pin.sym} 980 2050 0 0 {name=l65g lab=qbd}
C {lab_pin.sym} 1020 2080 0 0 {name=l65d lab=clrb}
C {lab_pin.sym} 1020 2050 0 0 {name=l65b lab=vdd}
T {nand4 pull-up: 0.4u; clrb rises on the first set edge and has ~3 gate delays before r rises} 1040 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2050 0 0 {name=M66 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 2020 0 0 {name=l66s lab=vdd}
C {lab_pin.sym} 1230 2050 0 0 {name=l66g lab=qbu}
C {lab_pin.sym} 1270 2080 0 0 {name=l66d lab=clrb}
C {lab_pin.sym} 1270 2050 0 0 {name=l66b lab=vdd}
T {as M65} 1290 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2050 0 0 {name=M67 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2020 0 0 {name=l67s lab=vdd}
C {lab_pin.sym} 1480 2050 0 0 {name=l67g lab=mbd}
C {lab_pin.sym} 1520 2080 0 0 {name=l67d lab=clrb}
C {lab_pin.sym} 1520 2050 0 0 {name=l67b lab=vdd}
T {as M65} 1540 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 2050 0 0 {name=M68 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 2020 0 0 {name=l68s lab=vdd}
C {lab_pin.sym} 1730 2050 0 0 {name=l68g lab=mbu}
C {lab_pin.sym} 1770 2080 0 0 {name=l68d lab=clrb}
C {lab_pin.sym} 1770 2050 0 0 {name=l68b lab=vdd}
T {as M65} 1790 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l69d lab=rh}
C {lab_pin.sym} -20 2300 0 0 {name=l69g lab=r}
C {lab_pin.sym} 20 2330 0 0 {name=l69s lab=k4}
C {lab_pin.sym} 20 2300 0 0 {name=l69b lab=vss}
T {rh = nand(clrb, r): falls one gate after r rises, before x (two gates) rises again (about 40 ps to spare at tt); 1u in series drives M73 and M74 (5u) and keeps r light} 40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2300 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 2270 0 0 {name=l70d lab=k4}
C {lab_pin.sym} 230 2300 0 0 {name=l70g lab=clrb}
C {lab_pin.sym} 270 2330 0 0 {name=l70s lab=vss}
C {lab_pin.sym} 270 2300 0 0 {name=l70b lab=vss}
T {series with M69} 290 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2300 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 0 {name=l71s lab=vdd}
C {lab_pin.sym} 480 2300 0 0 {name=l71g lab=clrb}
C {lab_pin.sym} 520 2330 0 0 {name=l71d lab=rh}
C {lab_pin.sym} 520 2300 0 0 {name=l71b lab=vdd}
T {rh rise = the release: 1u against its 5u of gate load} 540 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2300 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 2270 0 0 {name=l72s lab=vdd}
C {lab_pin.sym} 730 2300 0 0 {name=l72g lab=r}
C {lab_pin.sym} 770 2330 0 0 {name=l72d lab=rh}
C {lab_pin.sym} 770 2300 0 0 {name=l72b lab=vdd}
T {holds rh high while r is low; min, it only keeps the level} 790 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=M73 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l73d lab=g2}
C {lab_pin.sym} 980 2300 0 0 {name=l73g lab=rh}
C {lab_pin.sym} 1020 2330 0 0 {name=l73s lab=vss}
C {lab_pin.sym} 1020 2300 0 0 {name=l73b lab=vss}
T {series with M41 and M42 (4u); the release: rh rises with the stack above already on, and r rising does not couple into it at the bottom} 1040 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2300 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 2270 0 0 {name=l74s lab=vdd}
C {lab_pin.sym} 1230 2300 0 0 {name=l74g lab=rh}
C {lab_pin.sym} 1270 2330 0 0 {name=l74d lab=r}
C {lab_pin.sym} 1270 2300 0 0 {name=l74b lab=vdd}
T {holds r high while rh is low; 1u, a level only, light drain on r} 1290 2250 0 0 0.2 0.2 {}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks, which are shared diffusion (a1, b1, b3, c1, d1, d3, e1, g1, g2, k1-k4).} 2390 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2390 -140 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 -170 0 0 {name=lw1 lab=a2}
C {lab_pin.sym} 2390 -110 0 0 {name=lw2 lab=vss}
T {a2: 5 um, pull-up node; 0.5 fF} 2410 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 -40 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 -70 0 0 {name=lw3 lab=b2}
C {lab_pin.sym} 2390 -10 0 0 {name=lw4 lab=vss}
T {b2: 5 um, pull-up node; 0.5 fF} 2410 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 60 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 30 0 0 {name=lw5 lab=c2}
C {lab_pin.sym} 2390 90 0 0 {name=lw6 lab=vss}
T {c2: 5 um, pull-up node; 0.5 fF} 2410 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 160 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 130 0 0 {name=lw7 lab=d2}
C {lab_pin.sym} 2390 190 0 0 {name=lw8 lab=vss}
T {d2: 5 um, pull-up node; 0.5 fF} 2410 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 260 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 230 0 0 {name=lw9 lab=dn}
C {lab_pin.sym} 2390 290 0 0 {name=lw10 lab=vss}
T {dn: 20 um, as up; 2 fF} 2410 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 360 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 330 0 0 {name=lw11 lab=dnb}
C {lab_pin.sym} 2390 390 0 0 {name=lw12 lab=vss}
T {dnb: 20 um, as up; 2 fF} 2410 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 460 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 430 0 0 {name=lw13 lab=fb}
C {lab_pin.sym} 2390 490 0 0 {name=lw14 lab=vss}
T {fb: 20 um, edge to the down flip-flop; 2 fF} 2410 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 560 0 0 {name=CW8 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2390 530 0 0 {name=lw15 lab=h1}
C {lab_pin.sym} 2390 590 0 0 {name=lw16 lab=vss}
T {h1: 6 um, up driver; 0.6 fF} 2410 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 660 0 0 {name=CW9 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2390 630 0 0 {name=lw17 lab=h2}
C {lab_pin.sym} 2390 690 0 0 {name=lw18 lab=vss}
T {h2: 6 um, up driver; 0.6 fF} 2410 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 760 0 0 {name=CW10 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2390 730 0 0 {name=lw19 lab=i1}
C {lab_pin.sym} 2390 790 0 0 {name=lw20 lab=vss}
T {i1: 6 um, dn driver; 0.6 fF} 2410 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 860 0 0 {name=CW11 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 2390 830 0 0 {name=lw21 lab=i2}
C {lab_pin.sym} 2390 890 0 0 {name=lw22 lab=vss}
T {i2: 6 um, dn driver; 0.6 fF} 2410 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 960 0 0 {name=CW12 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2390 930 0 0 {name=lw23 lab=mbd}
C {lab_pin.sym} 2390 990 0 0 {name=lw24 lab=vss}
T {mbd: 8 um, flip-flop; 0.8 fF} 2410 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1060 0 0 {name=CW13 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2390 1030 0 0 {name=lw25 lab=mbu}
C {lab_pin.sym} 2390 1090 0 0 {name=lw26 lab=vss}
T {mbu: 8 um, flip-flop; 0.8 fF} 2410 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1160 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 1130 0 0 {name=lw27 lab=md}
C {lab_pin.sym} 2390 1190 0 0 {name=lw28 lab=vss}
T {md: 10 um, master node; 1 fF} 2410 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1260 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 1230 0 0 {name=lw29 lab=mu}
C {lab_pin.sym} 2390 1290 0 0 {name=lw30 lab=vss}
T {mu: 10 um, master node; 1 fF} 2410 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1360 0 0 {name=CW16 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2390 1330 0 0 {name=lw31 lab=qbd}
C {lab_pin.sym} 2390 1390 0 0 {name=lw32 lab=vss}
T {qbd: 8 um, flip-flop; 0.8 fF} 2410 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1460 0 0 {name=CW17 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2390 1430 0 0 {name=lw33 lab=qbu}
C {lab_pin.sym} 2390 1490 0 0 {name=lw34 lab=vss}
T {qbu: 8 um, flip-flop; 0.8 fF} 2410 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1560 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 1530 0 0 {name=lw35 lab=qd}
C {lab_pin.sym} 2390 1590 0 0 {name=lw36 lab=vss}
T {qd: 20 um, flip-flop output; 2 fF} 2410 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1660 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 1630 0 0 {name=lw37 lab=qu}
C {lab_pin.sym} 2390 1690 0 0 {name=lw38 lab=vss}
T {qu: 20 um, flip-flop output; 2 fF} 2410 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1760 0 0 {name=CW20 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2390 1730 0 0 {name=lw39 lab=r}
C {lab_pin.sym} 2390 1790 0 0 {name=lw40 lab=vss}
T {r: 40 um, reset line to both flip-flops; 4 fF} 2410 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1860 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 1830 0 0 {name=lw41 lab=ref}
C {lab_pin.sym} 2390 1890 0 0 {name=lw42 lab=vss}
T {ref: 20 um, edge to the up flip-flop; 2 fF} 2410 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1960 0 0 {name=CW22 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 1930 0 0 {name=lw43 lab=rstb}
C {lab_pin.sym} 2390 1990 0 0 {name=lw44 lab=vss}
T {rstb: 15 um, edge to the reset gate; 1.5 fF} 2410 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2060 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 2030 0 0 {name=lw45 lab=up}
C {lab_pin.sym} 2390 2090 0 0 {name=lw46 lab=vss}
T {up: 20 um, driver to the edge (pump's gating); 2 fF} 2410 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2160 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 2130 0 0 {name=lw47 lab=upb}
C {lab_pin.sym} 2390 2190 0 0 {name=lw48 lab=vss}
T {upb: 20 um, as up; 2 fF} 2410 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2260 0 0 {name=CW25 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2390 2230 0 0 {name=lw49 lab=x}
C {lab_pin.sym} 2390 2290 0 0 {name=lw50 lab=vss}
T {x: 8 um, reset AND; 0.8 fF} 2410 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2360 0 0 {name=CW26 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2390 2330 0 0 {name=lw51 lab=clrb}
C {lab_pin.sym} 2390 2390 0 0 {name=lw52 lab=vss}
T {clrb: 8 um, reset release; 0.8 fF} 2410 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2460 0 0 {name=CW27 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 2430 0 0 {name=lw53 lab=rh}
C {lab_pin.sym} 2390 2490 0 0 {name=lw54 lab=vss}
T {rh: 5 um, reset hold; 0.5 fF} 2410 2450 0 0 0.15 0.15 {}
