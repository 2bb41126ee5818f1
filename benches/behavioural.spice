* =====================================================================================================
* behavioural.spice: behavioural stand-ins for the swap sequence
* =====================================================================================================

* Reference receiver: a sharp comparator at mid-supply.
.subckt b_refbuf in out vdd vss
bout out vss v={v(vdd,vss)/2*(1+tanh(40*(v(in,vss)-v(vdd,vss)/2)))}
.ends b_refbuf

* Tri-state PFD: two rising-edge flip-flops with D high, cleared by the AND of both after 120 ps, or
* held clear while rstb is low. Outputs 0..vh.
.subckt b_pfd ref fb rstb up upb dn dnb vdd vss vh=1.2
aref [ref fb rstb] [dref dfb drstb] adcb
.model adcb adc_bridge(in_low={vh/2} in_high={vh/2} rise_delay=1e-12 fall_delay=1e-12)
aone one pull1
.model pull1 d_pullup(load=1e-15)
azero zero pull0
.model pull0 d_pulldown(load=1e-15)
aup one dref zero clr qu qub ffb
adn one dfb zero clr qd qdb ffb
.model ffb d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [qu qd] both andb
.model andb d_and(rise_delay=120e-12 fall_delay=20e-12)
ainv drstb nrstb invb
.model invb d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aor [both nrstb] clr orb
.model orb d_or(rise_delay=1e-12 fall_delay=1e-12)
aout [qu qub qd qdb] [up upb dn dnb] dacb
.model dacb dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise=20e-12 t_fall=20e-12)
.ends b_pfd

* Charge pump: icp into vctrl while up is high, out while dn is high (en = 1, pre = 0 assumed).
.subckt b_cp up upb dn dnb en pre icp2 icp1 icp0 fast vctrl ibias vdd vss icp=0.6m vh=1.2
gcp vss vctrl cur={icp/vh*(v(up,vss)-v(dn,vss))}
rib ibias vss 10k
.ends b_cp

* Loop filter with ideal parts: R in series with C1, C2 in parallel (defaults: the lpf leaf's values at tt,
* 7.33 kOhm, 77.7 pF, 2.92 pF).
.subckt b_lpf vctrl vss rz=7.33k c1=77.7p c2=2.92p
r1 vctrl vz {rz}
cc1 vz vss {c1}
cc2 vctrl vss {c2}
.ends b_lpf

* Oscillator and whole divider in the phase domain: fb rises where fref*(t - t0) + dev/n is whole.
* dev is the oscillator's deviation from n*fref in oscillator cycles, d(dev)/dt = kvco*(vctrl - v0),
* integrated as a deviation so that SPICE's relative tolerance acts on cycles, not thousands of them.
.subckt b_vcofb vctrl fb vss fref=242.1875e6 n=32 kvco=110e6 v0=0.6 t0=0 vh=1.2
gdev vss dev cur={kvco*(v(vctrl,vss)-v0)}
cdev dev vss 1
rdev dev vss 1e15
bfb fb vss v={vh/2*(1+tanh(40*sin(2*pi*(fref*(time-t0)+v(dev,vss)/n))))}
.ends b_vcofb

* Oscillator waveform on tp/tn, for driving the transistor divider: amplitude amp about cm.
.subckt b_vco tp tn vctrl vss f0=7.75e9 kvco=110e6 v0=0.6 amp=0.6 cm=0.6
gdev vss dev cur={kvco*(v(vctrl,vss)-v0)}
cdev dev vss 1
rdev dev vss 1e15
btp tp vss v={cm+amp*sin(2*pi*(f0*time+v(dev,vss)))}
btn tn vss v={cm-amp*sin(2*pi*(f0*time+v(dev,vss)))}
.ends b_vco

* Oscillator and whole divider in the phase domain, fitted at the corner (run 1 of the two-run form).
* fdev carries the oscillator's deviation from n*fref, in MHz, as a voltage: the bench drives it from a
* PWL table of the chosen band's f(vctrl) over 0..vdd. dev, in oscillator cycles, integrates it from
* the divider's release at trel (d(dev)/dt = f(vctrl) - n*fref). fb is low in reset and then rises where
* fref*(t - trel - tlat) + dev/n is whole: the first fb edge comes the chain's latency tlat after the
* release, and every later one after n more oscillator cycles. The latency is taken as constant over
* the run (the oscillator moves by under 1% in a settling transient, the latency by under 1 ps).
.subckt b_oscdiv fdev fb vss fref=242.1875e6 n=32 trel=8n tlat=0.9n vh=1.2
gdev vss dev cur={1e6*v(fdev,vss)*u(time-trel)}
cdev dev vss 1
rdev dev vss 1e15
bfb fb vss v={u(time-trel)*vh/2*(1+tanh(40*sin(2*pi*(fref*(time-trel-tlat)+v(dev,vss)/n))))}
.ends b_oscdiv
