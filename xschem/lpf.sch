v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order passive loop filter. R in series with C1 from vctrl to vss, C2 from vctrl to vss.
Radtank architecture, "Loop": fc = 3 MHz, zero 1/(2 pi R C1) at fc/6 = 0.50 MHz, pole at 6 fc = 18 MHz:
R = 9.4 kOhm, C1 = 34 pF, C2 = 0.97 pF. C1 and C2 are built from one MIM unit (25.4u x 25.4u, 0.972 pF:
1.5 fF/um^2 x 645 um^2 + 40 aF/um x 102 um) so that C1/C2 = 35 tracks; both move +-10% with the cap corner,
R +-10% with the res corner.} -400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=16.36e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
T {R = 9.40 kOhm in the kit model (symbol formula 70/2 + 260*(4*16.36 + 3*2.3485)/2.006 = 9.43k; the model reads 0.35% lower); w = 2u: low 1/f noise, width error small} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=25.4e-6 l=25.4e-6 m=35 spiceprefix=X}
T {C1 = 35 units x 0.9718 pF = 34.0 pF (zero at 0.50 MHz with R)} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=nz}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 model=cap_cmim w=25.4e-6 l=25.4e-6 m=1 spiceprefix=X}
T {C2 = 1 unit = 0.972 pF (pole at 18 MHz: (C1+C2)/(2 pi R C1 C2))} 340 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 170 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 300 230 0 0 {name=l6 lab=vss}
T {Wire loads (Radtank architecture, "Wire loads"): every net longer than a device pitch carries a cap_cpara
(model cparasitic, follows the cap corner) of 0.1 fF/um of Metal2-Metal3 at its estimated route, at least 0.5 fF;
beside each: net, estimated length, load. Supplies are straps and carry none.} 940 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 940 -400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=lw1 lab=nz}
C {lab_pin.sym} 940 -370 0 0 {name=lw2 lab=vss}
T {nz: 200 um, R1 along the 35-unit C1 array; 20 fF} 960 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 -300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=lw3 lab=vctrl}
C {lab_pin.sym} 940 -270 0 0 {name=lw4 lab=vss}
T {vctrl: 30 um, edge to R1 and C2; 3 fF} 960 -310 0 0 0.15 0.15 {}
