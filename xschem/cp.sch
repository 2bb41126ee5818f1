v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: replica-biased current-steering charge pump. The NMOS sink (mirrored from the 50 uA that the bias block sources into
ibias, 12 units = 0.6 mA at code 01) and the PMOS source (gate vbp) steer their currents either to vctrl (pumping) or to the
dummy branch node dump. The amplifier (rail-to-rail symmetrical OTA, M46-M61) holds dump at vctrl by moving vbp, so the
PMOS current equals the NMOS current at the very voltage that they meet when pumping: up and down match over the whole
window. icp1 icp0 add sink segments (x0.75 + 0.25*icp0 + 0.5*icp1); vbp follows. en = 0 steers both currents to dump
(hold; both vctrl switches reverse-biased off). Bias off (standby): vbp clamped to vdd, dump (with sp, sn) tied to 3/4 vdd, Cc holding vbp's value (MB1-MB8, R7, R8). pre = 1 ties vctrl to a vdd/2 divider (Thevenin ~3 kohm: a 35 pF filter from 0 V to 90% in 0.36 us at tt).} -400 -350 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 50 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 100 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 150 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 200 0 0 {name=p5 lab=en}
C {ipin.sym} -400 250 0 0 {name=p6 lab=pre}
C {ipin.sym} -400 300 0 0 {name=p7 lab=icp1}
C {ipin.sym} -400 350 0 0 {name=p8 lab=icp0}
C {iopin.sym} -400 400 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -400 450 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 550 0 0 {name=p12 lab=vss}
T {sink: diode and mirror segments, unit 4u/0.5u = 50 uA} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l1s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vss}
T {diode for the bias block's 50 uA: Vov ~0.1 V keeps the sink saturated near 0.15 V} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2 l=0.5u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l2d lab=sn}
C {lab_pin.sym} 230 0 0 0 {name=l2g lab=ibias}
C {lab_pin.sym} 270 30 0 0 {name=l2s lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l2b lab=vss}
T {base segment, 9 units: 0.45 mA (x0.75)} 290 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3d lab=sn}
C {lab_pin.sym} 480 0 0 0 {name=l3g lab=g0}
C {lab_pin.sym} 520 30 0 0 {name=l3s lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l3b lab=vss}
T {icp0 segment, 3 units: +0.15 mA} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M4 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l4d lab=sn}
C {lab_pin.sym} 730 0 0 0 {name=l4g lab=g1}
C {lab_pin.sym} 770 30 0 0 {name=l4s lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l4b lab=vss}
T {icp1 segment, 6 units: +0.3 mA} 790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l5d lab=i0b}
C {lab_pin.sym} 980 0 0 0 {name=l5g lab=icp0}
C {lab_pin.sym} 1020 30 0 0 {name=l5s lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l5b lab=vss}
T {icp0 inverter, static} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l6s lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l6g lab=icp0}
C {lab_pin.sym} 1270 30 0 0 {name=l6d lab=i0b}
C {lab_pin.sym} 1270 0 0 0 {name=l6b lab=vdd}
T {icp0 inverter} 1290 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l7d lab=g0}
C {lab_pin.sym} 1480 0 0 0 {name=l7g lab=icp0}
C {lab_pin.sym} 1520 30 0 0 {name=l7s lab=ibias}
C {lab_pin.sym} 1520 0 0 0 {name=l7b lab=vss}
T {tg: g0 to the mirror gate (DC only, min size)} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l8s lab=ibias}
C {lab_pin.sym} 1730 0 0 0 {name=l8g lab=i0b}
C {lab_pin.sym} 1770 30 0 0 {name=l8d lab=g0}
C {lab_pin.sym} 1770 0 0 0 {name=l8b lab=vdd}
T {tg pmos half} 1790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l9d lab=g0}
C {lab_pin.sym} -20 250 0 0 {name=l9g lab=i0b}
C {lab_pin.sym} 20 280 0 0 {name=l9s lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l9b lab=vss}
T {holds g0 at vss when icp0 = 0} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l10d lab=i1b}
C {lab_pin.sym} 230 250 0 0 {name=l10g lab=icp1}
C {lab_pin.sym} 270 280 0 0 {name=l10s lab=vss}
C {lab_pin.sym} 270 250 0 0 {name=l10b lab=vss}
T {icp1 inverter} 290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l11s lab=vdd}
C {lab_pin.sym} 480 250 0 0 {name=l11g lab=icp1}
C {lab_pin.sym} 520 280 0 0 {name=l11d lab=i1b}
C {lab_pin.sym} 520 250 0 0 {name=l11b lab=vdd}
T {icp1 inverter} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l12d lab=g1}
C {lab_pin.sym} 730 250 0 0 {name=l12g lab=icp1}
C {lab_pin.sym} 770 280 0 0 {name=l12s lab=ibias}
C {lab_pin.sym} 770 250 0 0 {name=l12b lab=vss}
T {tg: g1 to the mirror gate} 790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l13s lab=ibias}
C {lab_pin.sym} 980 250 0 0 {name=l13g lab=i1b}
C {lab_pin.sym} 1020 280 0 0 {name=l13d lab=g1}
C {lab_pin.sym} 1020 250 0 0 {name=l13b lab=vdd}
T {tg pmos half} 1040 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 250 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 0 {name=l14d lab=g1}
C {lab_pin.sym} 1230 250 0 0 {name=l14g lab=i1b}
C {lab_pin.sym} 1270 280 0 0 {name=l14s lab=vss}
C {lab_pin.sym} 1270 250 0 0 {name=l14b lab=vss}
T {holds g1 at vss when icp1 = 0} 1290 200 0 0 0.2 0.2 {}
T {source and steering switches} 1500 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M15 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l15s lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l15g lab=vbp}
C {lab_pin.sym} 1520 280 0 0 {name=l15d lab=sp}
C {lab_pin.sym} 1520 250 0 0 {name=l15b lab=vdd}
T {source: 0.9 mA at code 11 with Vsd ~0.2 V (window top at ss); L = 0.5u for output resistance; its gate is the amp's load} 1540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 250 0 0 {name=M16 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 220 0 0 {name=l16s lab=sp}
C {lab_pin.sym} 1730 250 0 0 {name=l16g lab=gu}
C {lab_pin.sym} 1770 280 0 0 {name=l16d lab=vctrl}
C {lab_pin.sym} 1770 250 0 0 {name=l16b lab=sp}
T {up switch to vctrl: ~0.1 V drop at 0.6 mA; larger costs drive and injection. Own n-well on sp: no body effect, and the
drain junction to vctrl sees only the switch drop in hold (well at vdd: 3.9 nA at 125 C)} 1790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M17 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l17s lab=sp}
C {lab_pin.sym} -20 500 0 0 {name=l17g lab=gud}
C {lab_pin.sym} 20 530 0 0 {name=l17d lab=dump}
C {lab_pin.sym} 20 500 0 0 {name=l17b lab=sp}
T {up switch to dump: equal to M16 (same well on sp) so sp does not move when steering} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=M18 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l18d lab=vctrl}
C {lab_pin.sym} 230 500 0 0 {name=l18g lab=gd}
C {lab_pin.sym} 270 530 0 0 {name=l18s lab=sn}
C {lab_pin.sym} 270 500 0 0 {name=l18b lab=vss}
T {dn switch to vctrl: ~0.05-0.1 V drop at 0.6 mA} 290 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M19 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l19d lab=dump}
C {lab_pin.sym} 480 500 0 0 {name=l19g lab=gdd}
C {lab_pin.sym} 520 530 0 0 {name=l19s lab=sn}
C {lab_pin.sym} 520 500 0 0 {name=l19b lab=vss}
T {dn switch to dump: equal to M18} 540 450 0 0 0.2 0.2 {}
T {switch drivers: gu = inv(nor(upb,enb)), gud = inv(nand(up,en)), gd = inv(nand(dn,en)), gdd = inv(nor(dnb,enb)).
PMOS-pair drivers pull down hard and up weakly, NMOS-pair drivers the reverse: each pair makes before it breaks.} 750 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 0 {name=l20d lab=enb}
C {lab_pin.sym} 730 500 0 0 {name=l20g lab=en}
C {lab_pin.sym} 770 530 0 0 {name=l20s lab=vss}
C {lab_pin.sym} 770 500 0 0 {name=l20b lab=vss}
T {en inverter, static} 790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l21s lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l21g lab=en}
C {lab_pin.sym} 1020 530 0 0 {name=l21d lab=enb}
C {lab_pin.sym} 1020 500 0 0 {name=l21b lab=vdd}
T {en inverter} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 470 0 0 {name=l22d lab=na1}
C {lab_pin.sym} 1230 500 0 0 {name=l22g lab=upb}
C {lab_pin.sym} 1270 530 0 0 {name=l22s lab=vss}
C {lab_pin.sym} 1270 500 0 0 {name=l22b lab=vss}
T {nor(upb,enb): drives one inverter} 1290 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l23d lab=na1}
C {lab_pin.sym} 1480 500 0 0 {name=l23g lab=enb}
C {lab_pin.sym} 1520 530 0 0 {name=l23s lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l23b lab=vss}
T {nor(upb,enb)} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 500 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l24s lab=vdd}
C {lab_pin.sym} 1730 500 0 0 {name=l24g lab=enb}
C {lab_pin.sym} 1770 530 0 0 {name=l24d lab=nu1}
C {lab_pin.sym} 1770 500 0 0 {name=l24b lab=vdd}
T {nor pull-up, 2-stack: 2u} 1790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l25s lab=nu1}
C {lab_pin.sym} -20 750 0 0 {name=l25g lab=upb}
C {lab_pin.sym} 20 780 0 0 {name=l25d lab=na1}
C {lab_pin.sym} 20 750 0 0 {name=l25b lab=vdd}
T {series with M24} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=M26 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l26d lab=gu}
C {lab_pin.sym} 230 750 0 0 {name=l26g lab=na1}
C {lab_pin.sym} 270 780 0 0 {name=l26s lab=vss}
C {lab_pin.sym} 270 750 0 0 {name=l26b lab=vss}
T {gu driver: strong fall (turn-on of M16, ~120 fF)} 290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l27s lab=vdd}
C {lab_pin.sym} 480 750 0 0 {name=l27g lab=na1}
C {lab_pin.sym} 520 780 0 0 {name=l27d lab=gu}
C {lab_pin.sym} 520 750 0 0 {name=l27b lab=vdd}
T {weaker rise: make before break} 540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 750 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 720 0 0 {name=l28d lab=na2}
C {lab_pin.sym} 730 750 0 0 {name=l28g lab=up}
C {lab_pin.sym} 770 780 0 0 {name=l28s lab=nu2}
C {lab_pin.sym} 770 750 0 0 {name=l28b lab=vss}
T {nand(up,en): 2-stack 1u} 790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l29d lab=nu2}
C {lab_pin.sym} 980 750 0 0 {name=l29g lab=en}
C {lab_pin.sym} 1020 780 0 0 {name=l29s lab=vss}
C {lab_pin.sym} 1020 750 0 0 {name=l29b lab=vss}
T {series with M28} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 750 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 720 0 0 {name=l30s lab=vdd}
C {lab_pin.sym} 1230 750 0 0 {name=l30g lab=up}
C {lab_pin.sym} 1270 780 0 0 {name=l30d lab=na2}
C {lab_pin.sym} 1270 750 0 0 {name=l30b lab=vdd}
T {nand pull-up} 1290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l31s lab=vdd}
C {lab_pin.sym} 1480 750 0 0 {name=l31g lab=en}
C {lab_pin.sym} 1520 780 0 0 {name=l31d lab=na2}
C {lab_pin.sym} 1520 750 0 0 {name=l31b lab=vdd}
T {nand pull-up} 1540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 750 0 0 {name=M32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 720 0 0 {name=l32d lab=gud}
C {lab_pin.sym} 1730 750 0 0 {name=l32g lab=na2}
C {lab_pin.sym} 1770 780 0 0 {name=l32s lab=vss}
C {lab_pin.sym} 1770 750 0 0 {name=l32b lab=vss}
T {gud driver: as M26} 1790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l33s lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l33g lab=na2}
C {lab_pin.sym} 20 1030 0 0 {name=l33d lab=gud}
C {lab_pin.sym} 20 1000 0 0 {name=l33b lab=vdd}
T {as M27} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l34d lab=nb1}
C {lab_pin.sym} 230 1000 0 0 {name=l34g lab=dn}
C {lab_pin.sym} 270 1030 0 0 {name=l34s lab=nd1}
C {lab_pin.sym} 270 1000 0 0 {name=l34b lab=vss}
T {nand(dn,en): as M28} 290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l35d lab=nd1}
C {lab_pin.sym} 480 1000 0 0 {name=l35g lab=en}
C {lab_pin.sym} 520 1030 0 0 {name=l35s lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l35b lab=vss}
T {series with M34} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 0 {name=l36s lab=vdd}
C {lab_pin.sym} 730 1000 0 0 {name=l36g lab=dn}
C {lab_pin.sym} 770 1030 0 0 {name=l36d lab=nb1}
C {lab_pin.sym} 770 1000 0 0 {name=l36b lab=vdd}
T {nand pull-up} 790 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l37s lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l37g lab=en}
C {lab_pin.sym} 1020 1030 0 0 {name=l37d lab=nb1}
C {lab_pin.sym} 1020 1000 0 0 {name=l37b lab=vdd}
T {nand pull-up} 1040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1000 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 970 0 0 {name=l38d lab=gd}
C {lab_pin.sym} 1230 1000 0 0 {name=l38g lab=nb1}
C {lab_pin.sym} 1270 1030 0 0 {name=l38s lab=vss}
C {lab_pin.sym} 1270 1000 0 0 {name=l38b lab=vss}
T {gd driver: weak fall, make before break} 1290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M39 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l39s lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l39g lab=nb1}
C {lab_pin.sym} 1520 1030 0 0 {name=l39d lab=gd}
C {lab_pin.sym} 1520 1000 0 0 {name=l39b lab=vdd}
T {strong rise (turn-on of M18, ~40 fF)} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1000 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 0 {name=l40d lab=nb2}
C {lab_pin.sym} 1730 1000 0 0 {name=l40g lab=dnb}
C {lab_pin.sym} 1770 1030 0 0 {name=l40s lab=vss}
C {lab_pin.sym} 1770 1000 0 0 {name=l40b lab=vss}
T {nor(dnb,enb): as M22} 1790 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l41d lab=nb2}
C {lab_pin.sym} -20 1250 0 0 {name=l41g lab=enb}
C {lab_pin.sym} 20 1280 0 0 {name=l41s lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l41b lab=vss}
T {nor(dnb,enb)} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1250 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1220 0 0 {name=l42s lab=vdd}
C {lab_pin.sym} 230 1250 0 0 {name=l42g lab=enb}
C {lab_pin.sym} 270 1280 0 0 {name=l42d lab=nd2}
C {lab_pin.sym} 270 1250 0 0 {name=l42b lab=vdd}
T {nor pull-up, 2-stack} 290 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1250 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l43s lab=nd2}
C {lab_pin.sym} 480 1250 0 0 {name=l43g lab=dnb}
C {lab_pin.sym} 520 1280 0 0 {name=l43d lab=nb2}
C {lab_pin.sym} 520 1250 0 0 {name=l43b lab=vdd}
T {series with M42} 540 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1250 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1220 0 0 {name=l44d lab=gdd}
C {lab_pin.sym} 730 1250 0 0 {name=l44g lab=nb2}
C {lab_pin.sym} 770 1280 0 0 {name=l44s lab=vss}
C {lab_pin.sym} 770 1250 0 0 {name=l44b lab=vss}
T {gdd driver: as M38} 790 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=M45 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l45s lab=vdd}
C {lab_pin.sym} 980 1250 0 0 {name=l45g lab=nb2}
C {lab_pin.sym} 1020 1280 0 0 {name=l45d lab=gdd}
C {lab_pin.sym} 1020 1250 0 0 {name=l45b lab=vdd}
T {as M39} 1040 1200 0 0 0.2 0.2 {}
T {amplifier: dump (+) against vctrl (-) to vbp. NMOS pair works above ~0.55 V, PMOS pair below ~0.7 V; each pair's drains
go into diodes, cross mirrors sum both into the two output mirrors, so the output swings freely at any common mode} 1250 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1250 0 0 {name=M46 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1220 0 0 {name=l46d lab=ad1}
C {lab_pin.sym} 1230 1250 0 0 {name=l46g lab=dump}
C {lab_pin.sym} 1270 1280 0 0 {name=l46s lab=at}
C {lab_pin.sym} 1270 1250 0 0 {name=l46b lab=vss}
T {nmos pair: 1 um2, offset ~4 mV sigma; weak inversion at 6 uA for gm} 1290 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=M47 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l47d lab=ad2}
C {lab_pin.sym} 1480 1250 0 0 {name=l47g lab=vctrl}
C {lab_pin.sym} 1520 1280 0 0 {name=l47s lab=at}
C {lab_pin.sym} 1520 1250 0 0 {name=l47b lab=vss}
T {nmos pair} 1540 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1250 0 0 {name=M48 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1220 0 0 {name=l48d lab=at}
C {lab_pin.sym} 1730 1250 0 0 {name=l48g lab=ibias}
C {lab_pin.sym} 1770 1280 0 0 {name=l48s lab=vss}
C {lab_pin.sym} 1770 1250 0 0 {name=l48b lab=vss}
T {nmos tail ~12 uA: W/L 2 against the diode's 8} 1790 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M49 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l49s lab=ap}
C {lab_pin.sym} -20 1500 0 0 {name=l49g lab=dump}
C {lab_pin.sym} 20 1530 0 0 {name=l49d lab=ae1}
C {lab_pin.sym} 20 1500 0 0 {name=l49b lab=vdd}
T {pmos pair: 2x nmos width for similar gm} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1500 0 0 {name=M50 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1470 0 0 {name=l50s lab=ap}
C {lab_pin.sym} 230 1500 0 0 {name=l50g lab=vctrl}
C {lab_pin.sym} 270 1530 0 0 {name=l50d lab=ae2}
C {lab_pin.sym} 270 1500 0 0 {name=l50b lab=vdd}
T {pmos pair} 290 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=M51 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l51s lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=l51g lab=pb}
C {lab_pin.sym} 520 1530 0 0 {name=l51d lab=ap}
C {lab_pin.sym} 520 1500 0 0 {name=l51b lab=vdd}
T {pmos tail, mirrors M52} 540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1500 0 0 {name=M52 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1470 0 0 {name=l52s lab=vdd}
C {lab_pin.sym} 730 1500 0 0 {name=l52g lab=pb}
C {lab_pin.sym} 770 1530 0 0 {name=l52d lab=pb}
C {lab_pin.sym} 770 1500 0 0 {name=l52b lab=vdd}
T {pmos bias diode} 790 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=M53 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l53d lab=pb}
C {lab_pin.sym} 980 1500 0 0 {name=l53g lab=ibias}
C {lab_pin.sym} 1020 1530 0 0 {name=l53s lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l53b lab=vss}
T {~12 uA into the pmos diode, as M48} 1040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=M54 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1470 0 0 {name=l54s lab=vdd}
C {lab_pin.sym} 1230 1500 0 0 {name=l54g lab=ad1}
C {lab_pin.sym} 1270 1530 0 0 {name=l54d lab=ad1}
C {lab_pin.sym} 1270 1500 0 0 {name=l54b lab=vdd}
T {diode: L = 1u for mirror accuracy and gain} 1290 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M55 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l55s lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l55g lab=ad2}
C {lab_pin.sym} 1520 1530 0 0 {name=l55d lab=ad2}
C {lab_pin.sym} 1520 1500 0 0 {name=l55b lab=vdd}
T {diode} 1540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1500 0 0 {name=M56 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1470 0 0 {name=l56d lab=ae1}
C {lab_pin.sym} 1730 1500 0 0 {name=l56g lab=ae1}
C {lab_pin.sym} 1770 1530 0 0 {name=l56s lab=vss}
C {lab_pin.sym} 1770 1500 0 0 {name=l56b lab=vss}
T {diode} 1790 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=M57 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l57d lab=ae2}
C {lab_pin.sym} -20 1750 0 0 {name=l57g lab=ae2}
C {lab_pin.sym} 20 1780 0 0 {name=l57s lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l57b lab=vss}
T {diode} 40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1750 0 0 {name=M58 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1720 0 0 {name=l58s lab=vdd}
C {lab_pin.sym} 230 1750 0 0 {name=l58g lab=ad2}
C {lab_pin.sym} 270 1780 0 0 {name=l58d lab=ae1}
C {lab_pin.sym} 270 1750 0 0 {name=l58b lab=vdd}
T {cross mirror: nmos pair's (-) side into the pull-down diode} 290 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1750 0 0 {name=M59 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1720 0 0 {name=l59d lab=ad1}
C {lab_pin.sym} 480 1750 0 0 {name=l59g lab=ae2}
C {lab_pin.sym} 520 1780 0 0 {name=l59s lab=vss}
C {lab_pin.sym} 520 1750 0 0 {name=l59b lab=vss}
T {cross mirror: pmos pair's (-) side into the pull-up diode} 540 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1750 0 0 {name=M60 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1720 0 0 {name=l60s lab=vdd}
C {lab_pin.sym} 730 1750 0 0 {name=l60g lab=ad1}
C {lab_pin.sym} 770 1780 0 0 {name=l60d lab=vbp}
C {lab_pin.sym} 770 1750 0 0 {name=l60b lab=vdd}
T {output pull-up} 790 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1750 0 0 {name=M61 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 0 {name=l61d lab=vbp}
C {lab_pin.sym} 980 1750 0 0 {name=l61g lab=ae1}
C {lab_pin.sym} 1020 1780 0 0 {name=l61s lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l61b lab=vss}
T {output pull-down} 1040 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 1750 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 1720 0 0 {name=l62a lab=vcc}
C {lab_pin.sym} 1250 1780 0 0 {name=l62b lab=cz}
T {Cc 4 pF: amp pole; with R1 a zero near 40 MHz under the ~100 MHz crossover set by C2. On vbp through MB8, and in standby it
holds vbp's operating value (MB8 open) while vbp itself is clamped to vdd} 1270 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1750 0 0 {name=R1 w=1e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1720 0 0 {name=l63a lab=cz}
C {lab_pin.sym} 1500 1780 0 0 {name=l63b lab=vdd}
T {Rz ~1 kohm (3.9 sq)} 1520 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 1750 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 1720 0 0 {name=l64a lab=dump}
C {lab_pin.sym} 1750 1780 0 0 {name=l64b lab=vss}
T {2 pF on dump: holds it at vctrl through the switch kicks of each pulse} 1770 1700 0 0 0.2 0.2 {}
T {preset: pre = 1 connects a vdd/2 rppd divider to vctrl; pre = 0 opens the divider at both ends and the tg} 0 1900 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l65a lab=pt}
C {lab_pin.sym} 0 2030 0 0 {name=l65b lab=mid}
T {6 kohm: divider Thevenin 3 kohm, 100 uA only while pre = 1} 20 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 2000 0 0 {name=R3 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1970 0 0 {name=l66a lab=mid}
C {lab_pin.sym} 250 2030 0 0 {name=l66b lab=pbt}
T {as R2} 270 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l67d lab=preb}
C {lab_pin.sym} 480 2000 0 0 {name=l67g lab=pre}
C {lab_pin.sym} 520 2030 0 0 {name=l67s lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l67b lab=vss}
T {pre inverter, static} 540 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2000 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1970 0 0 {name=l68s lab=vdd}
C {lab_pin.sym} 730 2000 0 0 {name=l68g lab=pre}
C {lab_pin.sym} 770 2030 0 0 {name=l68d lab=preb}
C {lab_pin.sym} 770 2000 0 0 {name=l68b lab=vdd}
T {pre inverter} 790 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=M64 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l69s lab=vdd}
C {lab_pin.sym} 980 2000 0 0 {name=l69g lab=preb}
C {lab_pin.sym} 1020 2030 0 0 {name=l69d lab=pt}
C {lab_pin.sym} 1020 2000 0 0 {name=l69b lab=vdd}
T {top switch, ~100 ohm: small beside 6 kohm} 1040 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2000 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1970 0 0 {name=l70d lab=pbt}
C {lab_pin.sym} 1230 2000 0 0 {name=l70g lab=pre}
C {lab_pin.sym} 1270 2030 0 0 {name=l70s lab=vss}
C {lab_pin.sym} 1270 2000 0 0 {name=l70b lab=vss}
T {bottom switch, matched in resistance to M64} 1290 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=M66 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l71d lab=vctrl}
C {lab_pin.sym} 1480 2000 0 0 {name=l71g lab=pre}
C {lab_pin.sym} 1520 2030 0 0 {name=l71s lab=mid}
C {lab_pin.sym} 1520 2000 0 0 {name=l71b lab=vss}
T {tg to vctrl: L = 0.3u against off-state leakage at 125 C} 1540 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 2000 0 0 {name=M67 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1970 0 0 {name=l72s lab=mid}
C {lab_pin.sym} 1730 2000 0 0 {name=l72g lab=preb}
C {lab_pin.sym} 1770 2030 0 0 {name=l72d lab=vctrl}
C {lab_pin.sym} 1770 2000 0 0 {name=l72b lab=vdd}
T {tg pmos half, n-well on vdd: its drain junction to vctrl is never forward-biased (on mid it was, by vctrl - vdd/2: 6 nA at ff, 125 C, vctrl 0.96 V)} 1790 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2250 0 0 {name=R4 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2220 0 0 {name=l73a lab=vdd}
C {lab_pin.sym} 500 2280 0 0 {name=l73b lab=mid}
T {weak always-on divider, 100 kohm (380 sq), 6 uA: keeps mid at vdd/2 in hold so both tg halves stay reverse-biased off} 520 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 2250 0 0 {name=R5 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2220 0 0 {name=l74a lab=mid}
C {lab_pin.sym} 750 2280 0 0 {name=l74b lab=vss}
T {as R4} 770 2200 0 0 0.2 0.2 {}
T {standby state (Radtank design review, T1): when the bias cell is off (bias_en = 0 in standby and cold reset), ibias
stops and the amplifier's output devices turn off. Without MB1-MB8 vbp floated on Cc with the source still on, and sp, dump
and sn rose to vdd. Here a detector on ibias clamps vbp to vdd (source off) and ties dump, and through the steering switches
that en = 0 leaves on sp (and sn, to an NMOS threshold below), to stie = 3/4 vdd (a divider on only in standby), near the window's top: no pump node
floats, the up switch sits at Vsg = -vdd/4 with its n-well (sp) within tens of mV of its drain (vctrl) at the window's top (a tie at vdd/2
forward-biased that junction: 30 nA at ss, 125 C, vctrl 0.84 V), the down switch at Vgs <= -0.3 V. MB8 takes Cc off vbp, so Cc keeps
vbp's operating value through standby and the amplifier starts from it at wake. With the bias on they are all off (MB8 closed).} 0 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2550 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2520 0 0 {name=lmb1d lab=boff}
C {lab_pin.sym} -20 2550 0 0 {name=lmb1g lab=ibias}
C {lab_pin.sym} 20 2580 0 0 {name=lmb1s lab=vss}
C {lab_pin.sym} 20 2550 0 0 {name=lmb1b lab=vss}
T {bias detector: a quarter of the M1 diode, 12 uA with the bias on (pulls boff low against MB2); off with it} 40 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2550 0 0 {name=MB2 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 2520 0 0 {name=lmb2s lab=vdd}
C {lab_pin.sym} 230 2550 0 0 {name=lmb2g lab=vss}
C {lab_pin.sym} 270 2580 0 0 {name=lmb2d lab=boff}
C {lab_pin.sym} 270 2550 0 0 {name=lmb2b lab=vdd}
T {weak pull-up, 1.4 / 2.2 / 3.3 uA at ss / tt / ff: boff high once ibias stops; with the bias on MB1 holds boff at 14-29 mV} 290 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2550 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2520 0 0 {name=lmb3d lab=bon}
C {lab_pin.sym} 480 2550 0 0 {name=lmb3g lab=boff}
C {lab_pin.sym} 520 2580 0 0 {name=lmb3s lab=vss}
C {lab_pin.sym} 520 2550 0 0 {name=lmb3b lab=vss}
T {boff inverter: bon high with the bias on} 540 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2550 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 2520 0 0 {name=lmb4s lab=vdd}
C {lab_pin.sym} 730 2550 0 0 {name=lmb4g lab=boff}
C {lab_pin.sym} 770 2580 0 0 {name=lmb4d lab=bon}
C {lab_pin.sym} 770 2550 0 0 {name=lmb4b lab=vdd}
T {boff inverter} 790 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2550 0 0 {name=MB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2520 0 0 {name=lmb5s lab=vdd}
C {lab_pin.sym} 980 2550 0 0 {name=lmb5g lab=bon}
C {lab_pin.sym} 1020 2580 0 0 {name=lmb5d lab=vbp}
C {lab_pin.sym} 1020 2550 0 0 {name=lmb5b lab=vdd}
T {vbp clamp: bias off, vbp to vdd (source off), ~1 kohm; Cc is already off vbp (MB8), so it pulls only vbp's own 0.6 pF, in ns; off (Vsg = 0) with the bias on} 1040 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2550 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2520 0 0 {name=lmb6s lab=stie}
C {lab_pin.sym} 1480 2550 0 0 {name=lmb6g lab=bon}
C {lab_pin.sym} 1520 2580 0 0 {name=lmb6d lab=dump}
C {lab_pin.sym} 1520 2550 0 0 {name=lmb6b lab=vdd}
T {dump tie to stie: carries the sink's off-state leakage (3 uA at ff, 125 C; nA at the corners); Vsg 0.85 V in standby, off with the bias on (dump above stie = 0)} 1540 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MB7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=lmb7s lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=lmb7g lab=bon}
C {lab_pin.sym} 20 2830 0 0 {name=lmb7d lab=stop}
C {lab_pin.sym} 20 2800 0 0 {name=lmb7b lab=vdd}
T {standby divider switch: on only with the bias off (no current in operation); ~1 kohm} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 2800 0 0 {name=R7 w=1e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 2770 0 0 {name=l76a lab=stop}
C {lab_pin.sym} 250 2830 0 0 {name=l76b lab=stie}
T {standby tie divider, upper: 9.7 kohm (37 sq) + the switch} 270 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2800 0 0 {name=R8 w=1e-6 l=123e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2770 0 0 {name=l77a lab=stie}
C {lab_pin.sym} 500 2830 0 0 {name=l77b lab=vss}
T {lower: 32 kohm (123 sq): stie at 3/4 vdd, Thevenin 8 kohm (3 uA of leakage sags it 25 mV), 28 uA in standby only} 520 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2800 0 0 {name=MB8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2770 0 0 {name=lmb8d lab=vbp}
C {lab_pin.sym} 730 2800 0 0 {name=lmb8g lab=bon}
C {lab_pin.sym} 770 2830 0 0 {name=lmb8s lab=vcc}
C {lab_pin.sym} 770 2800 0 0 {name=lmb8b lab=vss}
T {Cc switch: closed with the bias on (Vgs 0.6-0.8 V at vbp 0.4-0.6 V, 0.3-0.5 kohm, in series with R1's 1 kohm); open in standby, so Cc keeps
vbp's operating value through 100 us (an NMOS: off at Vgs = -vcc, where a PMOS at Vsg = 0 from the clamped vbp would charge it);
at wake Cc shares with vbp's 0.6 pF and the amplifier starts ~80 mV from its point, not from vdd (0.2 us of slewing Cc)} 790 2750 0 0 0.2 0.2 {}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none; nor do the nets inside series stacks, which are shared diffusion (nd1, nd2, nu1, nu2).} 2390 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2390 -190 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 -220 0 0 {name=lw1 lab=ad1}
C {lab_pin.sym} 2390 -160 0 0 {name=lw2 lab=vss}
T {ad1: 10 um, amplifier; 1 fF} 2410 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 -90 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 -120 0 0 {name=lw3 lab=ad2}
C {lab_pin.sym} 2390 -60 0 0 {name=lw4 lab=vss}
T {ad2: 10 um, amplifier; 1 fF} 2410 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 10 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 -20 0 0 {name=lw5 lab=ae1}
C {lab_pin.sym} 2390 40 0 0 {name=lw6 lab=vss}
T {ae1: 10 um, amplifier; 1 fF} 2410 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 110 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 80 0 0 {name=lw7 lab=ae2}
C {lab_pin.sym} 2390 140 0 0 {name=lw8 lab=vss}
T {ae2: 10 um, amplifier; 1 fF} 2410 100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 210 0 0 {name=CW5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 180 0 0 {name=lw9 lab=ap}
C {lab_pin.sym} 2390 240 0 0 {name=lw10 lab=vss}
T {ap: 5 um, amplifier tail; 0.5 fF} 2410 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 310 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 280 0 0 {name=lw11 lab=at}
C {lab_pin.sym} 2390 340 0 0 {name=lw12 lab=vss}
T {at: 5 um, amplifier tail; 0.5 fF} 2410 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 410 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 380 0 0 {name=lw13 lab=cz}
C {lab_pin.sym} 2390 440 0 0 {name=lw14 lab=vss}
T {cz: 5 um, compensation; 0.5 fF} 2410 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 510 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 480 0 0 {name=lw15 lab=dn}
C {lab_pin.sym} 2390 540 0 0 {name=lw16 lab=vss}
T {dn: 10 um, edge; 1 fF} 2410 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 610 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 580 0 0 {name=lw17 lab=dnb}
C {lab_pin.sym} 2390 640 0 0 {name=lw18 lab=vss}
T {dnb: 10 um, edge; 1 fF} 2410 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 710 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2390 680 0 0 {name=lw19 lab=dump}
C {lab_pin.sym} 2390 740 0 0 {name=lw20 lab=vss}
T {dump: 30 um, dummy switches, amplifier input, 2 pF; 3 fF} 2410 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 810 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2390 780 0 0 {name=lw21 lab=en}
C {lab_pin.sym} 2390 840 0 0 {name=lw22 lab=vss}
T {en: 30 um, edge to the gating of both switch pairs; 3 fF} 2410 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 910 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2390 880 0 0 {name=lw23 lab=enb}
C {lab_pin.sym} 2390 940 0 0 {name=lw24 lab=vss}
T {enb: 30 um, as en; 3 fF} 2410 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1010 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 980 0 0 {name=lw25 lab=g0}
C {lab_pin.sym} 2390 1040 0 0 {name=lw26 lab=vss}
T {g0: 10 um, code-0 mirror gate; 1 fF} 2410 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1110 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 1080 0 0 {name=lw27 lab=g1}
C {lab_pin.sym} 2390 1140 0 0 {name=lw28 lab=vss}
T {g1: 10 um, code-1 mirror gate; 1 fF} 2410 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1210 0 0 {name=CW15 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 1180 0 0 {name=lw29 lab=gd}
C {lab_pin.sym} 2390 1240 0 0 {name=lw30 lab=vss}
T {gd: 15 um, driver to the 20u switch; 1.5 fF} 2410 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1310 0 0 {name=CW16 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 1280 0 0 {name=lw31 lab=gdd}
C {lab_pin.sym} 2390 1340 0 0 {name=lw32 lab=vss}
T {gdd: 15 um, as gd; 1.5 fF} 2410 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1410 0 0 {name=CW17 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 1380 0 0 {name=lw33 lab=gu}
C {lab_pin.sym} 2390 1440 0 0 {name=lw34 lab=vss}
T {gu: 15 um, driver to the 48u switch; 1.5 fF} 2410 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1510 0 0 {name=CW18 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 1480 0 0 {name=lw35 lab=gud}
C {lab_pin.sym} 2390 1540 0 0 {name=lw36 lab=vss}
T {gud: 15 um, as gu; 1.5 fF} 2410 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1610 0 0 {name=CW19 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 1580 0 0 {name=lw37 lab=i0b}
C {lab_pin.sym} 2390 1640 0 0 {name=lw38 lab=vss}
T {i0b: 5 um, code inverter; 0.5 fF} 2410 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1710 0 0 {name=CW20 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 1680 0 0 {name=lw39 lab=i1b}
C {lab_pin.sym} 2390 1740 0 0 {name=lw40 lab=vss}
T {i1b: 5 um, code inverter; 0.5 fF} 2410 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1810 0 0 {name=CW21 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2390 1780 0 0 {name=lw41 lab=ibias}
C {lab_pin.sym} 2390 1840 0 0 {name=lw42 lab=vss}
T {ibias: 60 um, edge to the sink mirror, code switches and amplifier tails; 6 fF} 2410 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 1910 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 1880 0 0 {name=lw43 lab=icp0}
C {lab_pin.sym} 2390 1940 0 0 {name=lw44 lab=vss}
T {icp0: 10 um, edge to the code switch; 1 fF} 2410 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2010 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 1980 0 0 {name=lw45 lab=icp1}
C {lab_pin.sym} 2390 2040 0 0 {name=lw46 lab=vss}
T {icp1: 10 um, edge; 1 fF} 2410 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2110 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 2080 0 0 {name=lw47 lab=mid}
C {lab_pin.sym} 2390 2140 0 0 {name=lw48 lab=vss}
T {mid: 20 um, preset tap, divider and pass gates; 2 fF} 2410 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2210 0 0 {name=CW25 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 2180 0 0 {name=lw49 lab=na1}
C {lab_pin.sym} 2390 2240 0 0 {name=lw50 lab=vss}
T {na1: 5 um, gating; 0.5 fF} 2410 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2310 0 0 {name=CW26 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 2280 0 0 {name=lw51 lab=na2}
C {lab_pin.sym} 2390 2340 0 0 {name=lw52 lab=vss}
T {na2: 5 um, gating; 0.5 fF} 2410 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2410 0 0 {name=CW27 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 2380 0 0 {name=lw53 lab=nb1}
C {lab_pin.sym} 2390 2440 0 0 {name=lw54 lab=vss}
T {nb1: 5 um, gating; 0.5 fF} 2410 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2510 0 0 {name=CW28 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 2480 0 0 {name=lw55 lab=nb2}
C {lab_pin.sym} 2390 2540 0 0 {name=lw56 lab=vss}
T {nb2: 5 um, gating; 0.5 fF} 2410 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2610 0 0 {name=CW29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 2580 0 0 {name=lw57 lab=pb}
C {lab_pin.sym} 2390 2640 0 0 {name=lw58 lab=vss}
T {pb: 10 um, amplifier bias; 1 fF} 2410 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2710 0 0 {name=CW30 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 2680 0 0 {name=lw59 lab=pbt}
C {lab_pin.sym} 2390 2740 0 0 {name=lw60 lab=vss}
T {pbt: 5 um, preset pull-down; 0.5 fF} 2410 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2810 0 0 {name=CW31 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 2780 0 0 {name=lw61 lab=pre}
C {lab_pin.sym} 2390 2840 0 0 {name=lw62 lab=vss}
T {pre: 15 um, edge to the preset; 1.5 fF} 2410 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 2910 0 0 {name=CW32 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 2880 0 0 {name=lw63 lab=preb}
C {lab_pin.sym} 2390 2940 0 0 {name=lw64 lab=vss}
T {preb: 15 um, preset; 1.5 fF} 2410 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3010 0 0 {name=CW33 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 2980 0 0 {name=lw65 lab=pt}
C {lab_pin.sym} 2390 3040 0 0 {name=lw66 lab=vss}
T {pt: 5 um, preset pull-up; 0.5 fF} 2410 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3110 0 0 {name=CW34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 3080 0 0 {name=lw67 lab=sn}
C {lab_pin.sym} 2390 3140 0 0 {name=lw68 lab=vss}
T {sn: 20 um, NMOS sinks to both switches; 2 fF} 2410 3100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3210 0 0 {name=CW35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2390 3180 0 0 {name=lw69 lab=sp}
C {lab_pin.sym} 2390 3240 0 0 {name=lw70 lab=vss}
T {sp: 20 um, PMOS source to both switches; 2 fF} 2410 3200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3310 0 0 {name=CW36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 3280 0 0 {name=lw71 lab=up}
C {lab_pin.sym} 2390 3340 0 0 {name=lw72 lab=vss}
T {up: 10 um, edge to the gating; 1 fF} 2410 3300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3410 0 0 {name=CW37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 3380 0 0 {name=lw73 lab=upb}
C {lab_pin.sym} 2390 3440 0 0 {name=lw74 lab=vss}
T {upb: 10 um, edge; 1 fF} 2410 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3510 0 0 {name=CW38 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2390 3480 0 0 {name=lw75 lab=vbp}
C {lab_pin.sym} 2390 3540 0 0 {name=lw76 lab=vss}
T {vbp: 30 um, amplifier output, source gate and compensation; 3 fF} 2410 3500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3610 0 0 {name=CW39 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2390 3580 0 0 {name=lw77 lab=vctrl}
C {lab_pin.sym} 2390 3640 0 0 {name=lw78 lab=vss}
T {vctrl: 40 um, switches, amplifier input and preset to the edge; 4 fF} 2410 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3710 0 0 {name=CW40 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 3680 0 0 {name=lw79 lab=boff}
C {lab_pin.sym} 2390 3740 0 0 {name=lw80 lab=vss}
T {boff: 5 um, detector to inverter and tie; 0.5 fF} 2410 3700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3810 0 0 {name=CW41 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2390 3780 0 0 {name=lw81 lab=bon}
C {lab_pin.sym} 2390 3840 0 0 {name=lw82 lab=vss}
T {bon: 15 um, inverter to the vbp clamp and the tie; 1.5 fF} 2410 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 3910 0 0 {name=CW42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 3880 0 0 {name=lw83 lab=stie}
C {lab_pin.sym} 2390 3940 0 0 {name=lw84 lab=vss}
T {stie: 10 um, standby divider to the tie; 1 fF} 2410 3900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 4010 0 0 {name=CW43 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2390 3980 0 0 {name=lw85 lab=stop}
C {lab_pin.sym} 2390 4040 0 0 {name=lw86 lab=vss}
T {stop: 5 um, switch to divider; 0.5 fF} 2410 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2390 4110 0 0 {name=CW44 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2390 4080 0 0 {name=lw87 lab=vcc}
C {lab_pin.sym} 2390 4140 0 0 {name=lw88 lab=vss}
T {vcc: 10 um, switch to Cc; 1 fF} 2410 4100 0 0 0.15 0.15 {}
