* Radtank loop, all behavioural: the first-cut loop of the Radtank architecture ("Loop") with ideal parts
* =====================================================================================================
* loop_behav.sp: all-behavioural first-cut loop, settling from a preset
* =====================================================================================================

.param fref=242.1875e6
.param nd=32
* First-cut loop (Radtank architecture, "Loop"): Kvco 110 MHz/V, Icp 0.6 mA, R 9.4 k, C1 34 p, C2 0.97 p.
.param kvco=110e6 icp=0.6e-3 rz=9.4e3 c1=34e-12 c2=0.97e-12
* Preset: vctrl at the value where the oscillator sits at 32*fref; fb starts 350 ps late.
.param v0={vdd/2} phi0=350e-12

* Reference: 0..vdd square through 50 ohm, 50 ps edges.
vref refs 0 pulse(0 {vdd} 1n 50p 50p {0.5/fref-50p} {1/fref})
rref refs ref 50
cref ref 0 20f

* Oscillator and divider chain in the phase domain, PFD, pump and filter: the behavioural blocks of
* benches/behavioural.spice (the same ones the swap sequence uses). fb rises where
* fref*(t - t0) + dev/nd is whole, t0 being the first reference edge's mid-point plus phi0.
.include $ROOT/benches/behavioural.spice
vdd vdd 0 {vdd}
xosc vctrl fb 0 b_vcofb fref={fref} n={nd} kvco={kvco} v0={v0} t0={1.025n+phi0} vh={vdd}
xpfd ref fb vdd up upb dn dnb vdd 0 b_pfd vh={vdd}
xcp up upb dn dnb vdd 0 0 0 0 0 vctrl nib vdd 0 b_cp icp={icp} vh={vdd}
xlpf vctrl 0 b_lpf rz={rz} c1={c1} c2={c2}
.ic v(xosc.dev)=0 v(vctrl)={v0} v(xlpf.vz)={v0}

.options method=trap
.tran 1p 1.2u 0 2p uic
.control
save ref fb vctrl
run
write loop_behav.raw ref fb vctrl
.endc
.end
