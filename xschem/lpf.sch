v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order passive loop filter. R in series with C1 from vctrl to vss, C2 from vctrl to vss; fast = 1
puts RF (2 R) across R through a transmission gate, for the fast relock (R to 2/3: with the pump's x2.0-2.3 the bandwidth
rises about 1.5x at the same damping).
Radtank architecture, "Loop": fc = 3 MHz held within 2.0-4.5 MHz in every band over the window at every corner. With the
pump's reference Icp * R no longer moves with the res corner, and the spread left is the gain's over the window (Kvco up to
2.06x at ff, and the pump's gain in lock, 1.3-1.5x its DC current: Radtank design review, T33). The filter is the first cut's
scaled to the gain in lock: R x 0.78 and C1 x 1.82 (fc x 0.78 at nearly the same shape), C2 x 1.5: C1 = 77.7 pF puts the zero
at 0.28 MHz, so that the peaking stays under 1.5 dB down to fc = 2.0 MHz, and C2 = 2.92 pF the pole at 7.7 MHz, where it
bends |G| at the top of the range (fc rises slower than the gain above about 3 MHz), which keeps each band's fc within
2.0-4.5 MHz over the window at all three corners (the model on the fits with the charge table; Radtank design notes, "The
loop's gain in lock"). C1 and C2 are built from one MIM unit (25.4u x 25.4u, 0.972 pF: 1.5 fF/um^2 x 645 um^2 + 40 aF/um x
102 um) so that C1/C2 = 26.7 tracks; both move +-10% with the cap corner, R +-10% with the res corner.} -400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -385 0 0 {name=p3 lab=fast}
C {iopin.sym} -400 -378 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=12.37e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
T {R = 7.33 kOhm in the kit model (symbol formula 70/2 + 260*(4*12.37 + 3*2.3485)/2.006 = 7.36k; the model reads 0.35% lower); w = 2u: low 1/f noise, width error small} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=25.4e-6 l=25.4e-6 m=80 spiceprefix=X}
T {C1 = 80 units x 0.9718 pF = 77.7 pF (zero at 0.28 MHz with R)} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=nz}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 model=cap_cmim w=25.4e-6 l=25.4e-6 m=3 spiceprefix=X}
T {C2 = 3 units = 2.92 pF (pole at 7.7 MHz: (C1+C2)/(2 pi R C1 C2))} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 170 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 300 230 0 0 {name=l6 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 940 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 940 -400 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=lw1 lab=nz}
C {lab_pin.sym} 940 -370 0 0 {name=lw2 lab=vss}
T {nz: 300 um, R1 along the 80-unit C1 array; 30 fF} 960 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 -300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=lw3 lab=vctrl}
C {lab_pin.sym} 940 -270 0 0 {name=lw4 lab=vss}
T {vctrl: 30 um, edge to R1 and C2; 3 fF} 960 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RF w=2e-6 l=26.56e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lrfa lab=vctrl}
C {lab_pin.sym} 600 30 0 0 {name=lrfb lab=nf}
T {RF = 14.7 kohm = 2 R (w = 2u and b = 3 as R1: 70/2 + 260*(4*26.56 + 3*2.3485)/2.006): R || RF = 2/3 R} 620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=lmfnd lab=nf}
C {lab_pin.sym} 880 0 0 0 {name=lmfng lab=fast}
C {lab_pin.sym} 920 30 0 0 {name=lmfns lab=nz}
C {lab_pin.sym} 920 0 0 0 {name=lmfnb lab=vss}
T {tg nmos half, 4u: with the pmos under about 1 kohm at vctrl 0.3-0.9 V (7 % of RF, in the fit's R_fast); small, as both halves'
junctions leak at vctrl's node in standby; off, nf follows nz through RF, so no voltage across it} 920 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 0 0 0 {name=MFP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=lmfps lab=nz}
C {lab_pin.sym} 1130 0 0 0 {name=lmfpg lab=fastb}
C {lab_pin.sym} 1170 30 0 0 {name=lmfpd lab=nf}
C {lab_pin.sym} 1170 0 0 0 {name=lmfpb lab=vdd}
T {tg pmos half, 4u, n-well at vdd: its S/D junctions, reverse-biased by vdd - vctrl, leak into vctrl in standby (0.52 nA
at ss, 125 C, 0.30 V, over the filter without the switch; 20u leaked 6.2 nA); a well on nz or nf (as the pump's up switch on sp)
left the hold deck with no operating point at tt, -40 C, 1.14 V} 1170 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=lmind lab=fastb}
C {lab_pin.sym} 880 250 0 0 {name=lming lab=fast}
C {lab_pin.sym} 920 280 0 0 {name=lmins lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=lminb lab=vss}
T {fast inverter (the tg's pmos gate)} 920 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 250 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 220 0 0 {name=lmips lab=vdd}
C {lab_pin.sym} 1130 250 0 0 {name=lmipg lab=fast}
C {lab_pin.sym} 1170 280 0 0 {name=lmipd lab=fastb}
C {lab_pin.sym} 1170 250 0 0 {name=lmipb lab=vdd}
T {fast inverter} 1170 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -200 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 940 -230 0 0 {name=lw5 lab=nf}
C {lab_pin.sym} 940 -170 0 0 {name=lw6 lab=vss}
T {nf: 40 um, RF to the tg; 4 fF} 960 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 -100 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=lw7 lab=fastb}
C {lab_pin.sym} 940 -70 0 0 {name=lw8 lab=vss}
T {fastb: 10 um; 1 fF} 960 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 0 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=lw9 lab=fast}
C {lab_pin.sym} 940 30 0 0 {name=lw10 lab=vss}
T {fast: 20 um, pin to the tg and inverter; 2 fF} 960 -10 0 0 0.15 0.15 {}
