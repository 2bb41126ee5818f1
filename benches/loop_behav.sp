* Radtank loop, behavioural blocks: the settling run of the specification's two-run form
* The oscillator, the divider chain, the PFD and the pump are behavioural; the filter is the loop
* filter's values as ideal R and C. It starts from a preset vctrl with a phase error and settles.
* The oscillator is integrated as its deviation from 32*fref, so that the integrator holds a few
* cycles, not thousands (SPICE's relative tolerance on a large phase would swamp picoseconds).
* Figures come from benches/phase_post.py, which reads the run's raw file.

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

* Oscillator deviation from 32*fref, in oscillator cycles: d(dev)/dt = kvco*(vctrl - v0).
gdev 0 dev cur={kvco*(v(vctrl)-v0)}
cdev dev 0 1
rdev dev 0 1e15
.ic v(dev)=0
* Divider chain: fb phase in reference cycles, fref*(t - t0 - phi0) + dev/nd, with t0 the first
* reference edge's mid-point; fb rises where it is a whole number.
bfb fb 0 v={vdd/2*(1+tanh(40*sin(2*pi*(fref*(time-1.025n-phi0)+v(dev)/nd))))}

* PFD: two rising-edge flip-flops with D high, reset by the AND of both after 120 ps.
aref [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aone one pull1
.model pull1 d_pullup(load=1e-15)
aup one dref nset rst up upb ff1
adn one dfb nset rst dn dnb ff1
.model ff1 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
azero nset pull0
.model pull0 d_pulldown(load=1e-15)
arst [up dn] rst and1
.model and1 d_and(rise_delay=120e-12 fall_delay=20e-12)
aout [up dn] [vup vdn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)

* Pump: up charges the filter, down discharges it.
gcp 0 vctrl cur={icp*(v(vup)-v(vdn))}
* Filter: R in series with C1, C2 in parallel.
r1 vctrl vz {rz}
cc1 vz 0 {c1}
cc2 vctrl 0 {c2}
.ic v(vctrl)={v0} v(vz)={v0}

.options method=trap
.tran 1p 1.2u 0 2p uic
.control
save ref fb vctrl
run
write loop_behav.raw ref fb vctrl
.endc
.end
