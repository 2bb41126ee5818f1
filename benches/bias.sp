* Radtank bias bench: currents, power, start-up and shut-down of the bias block
* =====================================================================================================
* bias.sp: bias block currents, power, start-up, shut-down
* =====================================================================================================
.options method=trap

Vdd vdd 0 PWL(0 0 10n 0 110n {vdd})
Ven en 0 PWL(0 0 10n 0 110n {vdd} 1.6u {vdd} 1.61u 0 2.2u 0 2.21u {vdd})

Xdut en vbn vb ibias vdd 0 bias

* the pump's own diode (cp), fed by ibias
Vmib ibias ibd 0
XMld ibd ibd 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* replicas of the vbn and vb diodes: drains held at the port voltages by ideal followers
Erep1 er1 0 vbn 0 1
Vmvbn er1 dr1 0
XMr1 dr1 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Erep2 er2 0 vb 0 1
Vmvb er2 dr2 0
XMr2 dr2 vb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
tran 1n 3.3u 0 1n
linearize
* index = time / 1 ns
let ivbn = i(vmvbn)*1e6
let ivb = i(vmvb)*1e6
let iib = i(vmib)*1e6
let pw = -i(vdd)*v(vdd)*1e3
let ivbn_f = mean(ivbn[1400,1500])
let ivb_f = mean(ivb[1400,1500])
let iib_f = mean(iib[1400,1500])
let p_f = mean(pw[1400,1500])
let ok1 = (abs(ivbn[1110]/ivbn_f - 1) lt 0.05) and (abs(ivb[1110]/ivb_f - 1) lt 0.05) and (abs(iib[1110]/iib_f - 1) lt 0.05)
let okn = (ivbn_f gt 50) and (ivb_f gt 50) and (iib_f gt 25)
let startup = ok1 and okn
let ioff = mean(-i(vdd)[2000,2150])*1e6
let ok2 = (abs(ivbn[3210]/ivbn_f - 1) lt 0.05) and (abs(ivb[3210]/ivb_f - 1) lt 0.05) and (abs(iib[3210]/iib_f - 1) lt 0.05)
let restart = ok2 and okn
echo "ivbn_ua = $&ivbn_f"
echo "ivb_ua = $&ivb_f"
echo "ibias_ua = $&iib_f"
echo "bias_power_mw = $&p_f"
echo "startup_ok = $&startup"
echo "off_ua = $&ioff"
echo "restart_ok = $&restart"
.endc
.end
