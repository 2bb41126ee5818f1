* pfdcp: pfd + cp, static phase error and pump currents over the pump window
* =====================================================================================================
* pfdcp.sp: static phase error and pump currents
* =====================================================================================================
* Stand-in for the bias block: an ideal 50 uA into ibias (the bias block sources 50 uA; the pump sinks it).

.param tref = {1/240e6}
.param vsel = 1
.param vc = {vsel == 0 ? 0.3 : (vsel == 1 ? vdd/2 : vdd - 0.3)}
.param toff = 0
.param enp = 1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 PULSE(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
Vfb fb 0 PULSE(0 {vdd} {2n+toff} 50p 50p {tref/2-50p} {tref})
* rstb low for the first 0.5 ns: both flops start cleared (and the operating point is the hold state)
Vrst rstb 0 PWL(0 0 0.5n 0 0.55n {vdd})
Ven en 0 {vdd*enp}
Vpre pre 0 0
Vi1 icp1 0 0
Vi0 icp0 0 {vdd}
Ib vdd ibias 50u
Vvc vctrl 0 {vc}

Xpfd ref fb rstb up upb dn dnb vdd vss pfd
Xcp up upb dn dnb en pre icp1 icp0 vctrl ibias vdd vss cp

.options method=trap

.control
set num_threads=1
* one cycle is 4.1667 ns; edges start at 2 ns; the charge window is cycles 3 to 5, each from 0.5 ns before the ref edge
let tcyc = 1/240e6
let tstop = 2e-9 + 5*tcyc
let ta = 2e-9 + 3*tcyc - 0.5e-9
let tb = 2e-9 + 5*tcyc - 0.5e-9
let na = floor(ta/1e-12 + 0.5)
let nb = floor(tb/1e-12 + 0.5)
let dt = 100e-12
let spe = 0
let icpmin = 1
let iu = vector(3)
let id = vector(3)
let t0s = vector(3)
let bad = vector(2)
let qr = vector(2)

foreach k 0 1 2
  alterparam vsel = $k
  alterparam enp = 1
  * q at 0, +dt, -dt, then the estimate
  let qv = vector(3)
  let j = 0
  foreach t 0 100e-12 -100e-12
    alterparam toff = $t
    reset
    tran 1p $&tstop 0 20p
    let tend = time[length(time)-1]
    if tend < tstop - 1e-12
      let bad[0] = 1
    end
    linearize i(vvc)
    let qq = integ(i(vvc))
    let qv[j] = (qq[nb] - qq[na])/2
    let j = j + 1
    destroy all
  end
  let iup = (qv[1] - qv[0])/dt
  let idn = (qv[0] - qv[2])/dt
  if iup < 1e-5
    let bad[0] = 1
  end
  if idn < 1e-5
    let bad[0] = 1
  end
  if bad[0] > 0
    echo "pfdcp error: a transient failed or a pump current is missing at window point $k"
    quit 1
  end
  if qv[0] > 0
    let te = -qv[0]/idn
  else
    let te = -qv[0]/iup
  end
  alterparam toff = $&te
  reset
  tran 1p $&tstop 0 20p
  let tend = time[length(time)-1]
  if tend < tstop - 1e-12
    echo "pfdcp error: the refining transient failed at window point $k"
    quit 1
  end
  linearize i(vvc)
  let qq = integ(i(vvc))
  let qr[0] = (qq[nb] - qq[na])/2
  destroy all
  let q1 = qr[0]
  if abs(q1 - qv[0]) > 1e-18
    let tz = te - q1*te/(q1 - qv[0])
  else
    let tz = te
  end
  let t0s[$k] = tz
  let iu[$k] = iup
  let id[$k] = idn
  if abs(tz) > spe
    let spe = abs(tz)
  end
  if iup < icpmin
    let icpmin = iup
  end
  if idn < icpmin
    let icpmin = idn
  end
end

* hold: en = 0, the pump's current into the held vctrl
let leak = vector(2)
foreach k 0 1 2
  alterparam vsel = $k
  alterparam enp = 0
  alterparam toff = 0
  reset
  op
  if abs(i(vvc)) > leak[0]
    let leak[0] = abs(i(vvc))
  end
  destroy all
end

let spe_ps = spe*1e12
let t_lo_ps = t0s[0]*1e12
let t_mid_ps = t0s[1]*1e12
let t_hi_ps = t0s[2]*1e12
let up_lo = iu[0]*1e6
let dn_lo = id[0]*1e6
let up_mid = iu[1]*1e6
let dn_mid = id[1]*1e6
let up_hi = iu[2]*1e6
let dn_hi = id[2]*1e6
let i_lo = (up_lo + dn_lo)/2
let i_mid = (up_mid + dn_mid)/2
let i_hi = (up_hi + dn_hi)/2
let i_min = icpmin*1e6
let leak_na = leak[0]*1e9
echo "spe_ps = $&spe_ps"
echo "zero_lo_ps = $&t_lo_ps"
echo "zero_mid_ps = $&t_mid_ps"
echo "zero_hi_ps = $&t_hi_ps"
echo "icp_up_lo_ua = $&up_lo"
echo "icp_dn_lo_ua = $&dn_lo"
echo "icp_up_mid_ua = $&up_mid"
echo "icp_dn_mid_ua = $&dn_mid"
echo "icp_up_hi_ua = $&up_hi"
echo "icp_dn_hi_ua = $&dn_hi"
echo "icp_lo_ua = $&i_lo"
echo "icp_mid_ua = $&i_mid"
echo "icp_hi_ua = $&i_hi"
echo "icp_min_ua = $&i_min"
echo "leak_na = $&leak_na"
.endc
.end
