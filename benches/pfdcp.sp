* pfdcp: pfd + cp, static phase error, pump currents and the PFD's transfer over the pump window
* =====================================================================================================
* pfdcp.sp: static phase error, pump currents, hold leakage and the charge transfer against the offset
* =====================================================================================================
* Stand-in for the bias block: an ideal 50 uA into ibias (the bias block sources 50 uA; the pump sinks it).

.param tref = {1/240e6}
.param vsel = 1
.param vc = {vsel == 0 ? 0.3 : (vsel == 1 ? vdd/2 : vdd - 0.3)}
.param toff = 0
.param enp = 1
* Transfer sweep (Radtank design review, T17): with tsw = 1, fb leaves toff after cycle 4 for sx*300 ps
* (cycles 5-7), then sx*1000 ps (cycles 8-11), sx the sign of toff (the runs at +-100 ps).
.param tsw = 0
.param sx = {toff < 0 ? -1 : 1}
.param p1 = {tsw == 1 ? sx*300e-12 : toff}
.param p2 = {tsw == 1 ? sx*1000e-12 : toff}
* fb edges: cycle k rises from 2 ns + k*tref + its offset, 50 ps edges, high for tref/2 (as ref)
.param th = {tref/2}
.param c0 = {2n + toff}
.param c1 = {2n + tref + toff}
.param c2 = {2n + 2*tref + toff}
.param c3 = {2n + 3*tref + toff}
.param c4 = {2n + 4*tref + toff}
.param c5 = {2n + 5*tref + p1}
.param c6 = {2n + 6*tref + p1}
.param c7 = {2n + 7*tref + p1}
.param c8 = {2n + 8*tref + p2}
.param c9 = {2n + 9*tref + p2}
.param c10 = {2n + 10*tref + p2}
.param c11 = {2n + 11*tref + p2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 PULSE(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
Vfb fb 0 PWL(0 0
+ {c0} 0 {c0+50p} {vdd} {c0+th} {vdd} {c0+th+50p} 0
+ {c1} 0 {c1+50p} {vdd} {c1+th} {vdd} {c1+th+50p} 0
+ {c2} 0 {c2+50p} {vdd} {c2+th} {vdd} {c2+th+50p} 0
+ {c3} 0 {c3+50p} {vdd} {c3+th} {vdd} {c3+th+50p} 0
+ {c4} 0 {c4+50p} {vdd} {c4+th} {vdd} {c4+th+50p} 0
+ {c5} 0 {c5+50p} {vdd} {c5+th} {vdd} {c5+th+50p} 0
+ {c6} 0 {c6+50p} {vdd} {c6+th} {vdd} {c6+th+50p} 0
+ {c7} 0 {c7+50p} {vdd} {c7+th} {vdd} {c7+th+50p} 0
+ {c8} 0 {c8+50p} {vdd} {c8+th} {vdd} {c8+th+50p} 0
+ {c9} 0 {c9+50p} {vdd} {c9+th} {vdd} {c9+th+50p} 0
+ {c10} 0 {c10+50p} {vdd} {c10+th} {vdd} {c10+th+50p} 0
+ {c11} 0 {c11+50p} {vdd} {c11+th} {vdd} {c11+th+50p} 0)
* rstb low for the first 0.5 ns: both flops start cleared (and the operating point is the hold state)
Vrst rstb 0 PWL(0 0 0.5n 0 0.55n {vdd})
Ven en 0 {vdd*enp}
Vpre pre 0 0
Vfast fast 0 0
Vi2 icp2 0 0
Vi1 icp1 0 0
Vi0 icp0 0 {vdd}
Ib vdd ibias 50u
Vvc vctrl 0 {vc}

Xpfd ref fb rstb up upb dn dnb vdd vss pfd
Xcp up upb dn dnb en pre icp2 icp1 icp0 fast vctrl ibias vdd vss cp

* KLU as the linear solver (no .noise here): the same figures as the sparse solver to six digits
* (a sample at ff) for about 10 % less CPU.
.options method=trap klu

.control
set num_threads=1
* one cycle is 4.1667 ns; edges start at 2 ns; the charge window is cycles 3 to 5, each from 0.5 ns before the ref edge
let tcyc = 1/240e6
let tstop = 2e-9 + 5*tcyc
let ta = 2e-9 + 3*tcyc - 0.5e-9
let tb = 2e-9 + 5*tcyc - 0.5e-9
let na = floor(ta/1e-12 + 0.5)
let nb = floor(tb/1e-12 + 0.5)
* transfer sweep: the +-100 ps runs at vdd/2 go on to cycles 5 to 11; the last cycle at each offset
* (7 at 300 ps, 11 at 1000 ps) is read, from half a cycle before its ref edge to half a cycle after, when
* the pump's replica loop has followed most of the step (it takes 4 to 6 cycles to settle, at ss the
* slowest; a cycle read too early carries less charge: Radtank design notes, "The PFD's reset race and the transfer check")
let tsx = 2e-9 + 11.5*tcyc + 20e-12
let n7 = floor((2e-9 + 6.5*tcyc)/1e-12 + 0.5)
let n8 = floor((2e-9 + 7.5*tcyc)/1e-12 + 0.5)
let n11 = floor((2e-9 + 10.5*tcyc)/1e-12 + 0.5)
let n12 = floor((2e-9 + 11.5*tcyc)/1e-12 + 0.5)
let dt = 100e-12
let spe = 0
let icpmin = 1
let iu = vector(3)
let id = vector(3)
let t0s = vector(3)
let bad = vector(2)
let qr = vector(2)
* the transfer: charge a cycle at -1000, -300, -100, 0, 100, 300, 1000 ps
let qx = vector(7)
let ox = vector(7)
let ox[0] = -1000e-12
let ox[1] = -300e-12
let ox[2] = -100e-12
let ox[3] = 0
let ox[4] = 100e-12
let ox[5] = 300e-12
let ox[6] = 1000e-12
foreach k 0 1 2
  alterparam vsel = $k
  alterparam enp = 1
  let kv = $k
  * q at 0, +dt, -dt, then the estimate
  let qv = vector(3)
  let j = 0
  foreach t 0 100e-12 -100e-12
    alterparam toff = $t
    let tv = $t
    let ext = 0
    if kv = 1
      if tv <> 0
        let ext = 1
      end
    end
    if ext > 0
      alterparam tsw = 1
      let trun = tsx
    else
      alterparam tsw = 0
      let trun = tstop
    end
    reset
    tran 1p $&trun 0 20p
    let tend = time[length(time)-1]
    if tend < trun - 1e-12
      let bad[0] = 1
    end
    linearize i(vvc)
    let qq = integ(i(vvc))
    let qv[j] = (qq[nb] - qq[na])/2
    if ext > 0
      if tv > 0
        let qx[4] = qv[j]
        let qx[5] = qq[n8] - qq[n7]
        let qx[6] = qq[n12] - qq[n11]
      else
        let qx[2] = qv[j]
        let qx[1] = qq[n8] - qq[n7]
        let qx[0] = qq[n12] - qq[n11]
      end
    end
    if kv = 1
      if tv = 0
        let qx[3] = qv[j]
      end
    end
    let j = j + 1
    destroy all
  end
  alterparam tsw = 0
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

* transfer (T17): each cycle's charge against Icp*dt, Icp the pump's current on that side at vdd/2 (up for
* ref leading, down for fb leading, the gains in lock above). Below 150 ps the error is taken against
* Imax*150 ps, Imax the larger of the two: 20 % of it is Imax*30 ps, the most net charge at lock that the
* static phase error row (30 ps) allows, so near 0 the check is never tighter than that row.
let terr = 0
let tworst = 0
let tmono = 1
let imax = iu[1]
if id[1] > imax
  let imax = id[1]
end
let ix = 0
while ix < 7
  let ic = (iu[1] + id[1])/2
  if ox[ix] > 0
    let ic = iu[1]
  end
  if ox[ix] < 0
    let ic = id[1]
  end
  let den = ic*abs(ox[ix])
  if abs(ox[ix]) < 150e-12
    let den = imax*150e-12
  end
  let e = abs(qx[ix] - ic*ox[ix])/den*100
  if e > terr
    let terr = e
    let tworst = ox[ix]*1e12
  end
  if ix > 0
    if qx[ix] <= qx[ix-1]
      let tmono = 0
    end
  end
  let ix = ix + 1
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
echo "transfer_err_pct = $&terr"
echo "transfer_worst_ps = $&tworst"
echo "transfer_monotonic = $&tmono"
let qxf = qx*1e15
echo "transfer charges a cycle (fC) at -1000 -300 -100 0 100 300 1000 ps:"
print qxf
* The run record: this ngspice process's CPU so far, in pfdcp_run.txt (the CI times document).
shell sh $ROOT/benches/ngspice_cpu.sh pfdcp
.endc
.end
