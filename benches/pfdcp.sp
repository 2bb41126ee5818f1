* pfdcp: pfd + cp fed as in the top, static phase error, the gain in lock and the charge transfer
* =====================================================================================================
* pfdcp.sp: static phase error, the pump's gain in lock, hold leakage and the charge transfer against
* the offset, the PFD fed as the top feeds it (Radtank design review, T34)
* =====================================================================================================
* ref comes from a 50 ohm source with 50 ps edges through refbuf, whose output carries the logic's ref/2
* stage (xclk) and the release sampler's three input gates (wrel's MP3, MN5 and MN7: the whole sampler,
* held released, cost a third of the run, and without it refb's edge moves 0.9 ps, by hand at tt); fb comes
* from the divider's last TSPC stage (xd32) through its output buffer (xfbbuf, the refbuf cell, as in
* the divider), the stage clocked by d16 as the stage before gives it (75 / 64 ps
* rising / falling edges, xd16's at tt linearised; with xd16 itself the charge against the offset moves
* 0.7 fC, by hand at tt), and carries fb/2 (xfb2) and the wake sampler (xws); the bias cell feeds the
* pump. fb runs at its own phase; the offset of a cycle (fb - ref at the PFD's inputs) is set by moving
* ref's edge, after a short run that finds fb - refb with ref unshifted (base).
*
* A run at one vctrl point: cycles 0-1 at 0 ps not read (the PFD's first comparisons after its reset),
* then pairs of cycles at -20, 0 and +20 ps (both of a pair read: refb's edges alternate by about 2 ps
* with the ref/2 stage on them, and the second cycle after a step still moves by up to 4 fC beyond its
* offset's share, so the pair's mean is taken). At vdd/2 the run goes on: pairs at +100 and -100 ps,
* then 300, 1000, -300 and -1000 ps three cycles each, the last two read (the pump's replica loop rings
* for a few cycles after a long pulse; Radtank design notes, "The PFD's reset race and the transfer
* check"). A cycle's charge is the net integral of the pump's current into vctrl from half a period
* before its ref edge to half a period after.

.param tref = {1/240e6}
.param th = {tref/2}
.param vsel = 1
.param vc = {vsel == 0 ? 0.3 : (vsel == 1 ? vdd/2 : vdd - 0.3)}
.param enp = 1
* base: fb - refb with ref unshifted; cal = 1 for the run that finds it (every offset 0)
.param base = 0
.param cal = 0
.param sh = {1 - cal}
.param t0 = {3n + th}
.param r0 = {t0 + base}
.param r1 = {t0 + 1*tref + base}
.param r2 = {t0 + 2*tref + base + sh*20p}
.param r3 = {t0 + 3*tref + base + sh*20p}
.param r4 = {t0 + 4*tref + base}
.param r5 = {t0 + 5*tref + base}
.param r6 = {t0 + 6*tref + base - sh*20p}
.param r7 = {t0 + 7*tref + base - sh*20p}
.param r8 = {t0 + 8*tref + base - sh*100p}
.param r9 = {t0 + 9*tref + base - sh*100p}
.param r10 = {t0 + 10*tref + base + sh*100p}
.param r11 = {t0 + 11*tref + base + sh*100p}
.param r12 = {t0 + 12*tref + base - sh*300p}
.param r13 = {t0 + 13*tref + base - sh*300p}
.param r14 = {t0 + 14*tref + base - sh*300p}
.param r15 = {t0 + 15*tref + base - sh*1000p}
.param r16 = {t0 + 16*tref + base - sh*1000p}
.param r17 = {t0 + 17*tref + base - sh*1000p}
.param r18 = {t0 + 18*tref + base + sh*300p}
.param r19 = {t0 + 19*tref + base + sh*300p}
.param r20 = {t0 + 20*tref + base + sh*300p}
.param r21 = {t0 + 21*tref + base + sh*1000p}
.param r22 = {t0 + 22*tref + base + sh*1000p}
.param r23 = {t0 + 23*tref + base + sh*1000p}
* the PFD and the sampler leave reset half a period before ref's first edge
.param topen = {r0 - th}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vh vh 0 {vdd/2}
Vref refs 0 PWL(0 0
+ {r0} 0 {r0+50p} {vdd} {r0+th} {vdd} {r0+th+50p} 0
+ {r1} 0 {r1+50p} {vdd} {r1+th} {vdd} {r1+th+50p} 0
+ {r2} 0 {r2+50p} {vdd} {r2+th} {vdd} {r2+th+50p} 0
+ {r3} 0 {r3+50p} {vdd} {r3+th} {vdd} {r3+th+50p} 0
+ {r4} 0 {r4+50p} {vdd} {r4+th} {vdd} {r4+th+50p} 0
+ {r5} 0 {r5+50p} {vdd} {r5+th} {vdd} {r5+th+50p} 0
+ {r6} 0 {r6+50p} {vdd} {r6+th} {vdd} {r6+th+50p} 0
+ {r7} 0 {r7+50p} {vdd} {r7+th} {vdd} {r7+th+50p} 0
+ {r8} 0 {r8+50p} {vdd} {r8+th} {vdd} {r8+th+50p} 0
+ {r9} 0 {r9+50p} {vdd} {r9+th} {vdd} {r9+th+50p} 0
+ {r10} 0 {r10+50p} {vdd} {r10+th} {vdd} {r10+th+50p} 0
+ {r11} 0 {r11+50p} {vdd} {r11+th} {vdd} {r11+th+50p} 0
+ {r12} 0 {r12+50p} {vdd} {r12+th} {vdd} {r12+th+50p} 0
+ {r13} 0 {r13+50p} {vdd} {r13+th} {vdd} {r13+th+50p} 0
+ {r14} 0 {r14+50p} {vdd} {r14+th} {vdd} {r14+th+50p} 0
+ {r15} 0 {r15+50p} {vdd} {r15+th} {vdd} {r15+th+50p} 0
+ {r16} 0 {r16+50p} {vdd} {r16+th} {vdd} {r16+th+50p} 0
+ {r17} 0 {r17+50p} {vdd} {r17+th} {vdd} {r17+th+50p} 0
+ {r18} 0 {r18+50p} {vdd} {r18+th} {vdd} {r18+th+50p} 0
+ {r19} 0 {r19+50p} {vdd} {r19+th} {vdd} {r19+th+50p} 0
+ {r20} 0 {r20+50p} {vdd} {r20+th} {vdd} {r20+th+50p} 0
+ {r21} 0 {r21+50p} {vdd} {r21+th} {vdd} {r21+th+50p} 0
+ {r22} 0 {r22+50p} {vdd} {r22+th} {vdd} {r22+th+50p} 0
+ {r23} 0 {r23+50p} {vdd} {r23+th} {vdd} {r23+th+50p} 0)
* the reference source's 50 ohm, the receiver, and refb's loads in the top
Rref refs ref 50
Xrefbuf ref refb vdd vss refbuf
Xclk refb vdd clk clkb vdd vss tspc_div2
* the release sampler's three input gates (wrel's MP3, MN5, MN7) alone, as refb's load from it
Xrelp3 vdd refb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xreln5 vss refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xreln7 vss refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* fb from the divider's last stage and its output buffer, clocked by d16 with the edges of the stage
* before (tt), and fb's loads in the top
Vdrst drst 0 PWL(0 0 0.2n 0 0.25n {vdd})
Vd16 d16 0 PULSE(0 {vdd} 1n 75p 64p {tref/4-69.5p} {tref/2})
Xd32 d16 drst vss fbr vdd vss tspc_div2c
Xfbbuf fbr fb vdd vss refbuf
Xfb2 fb vdd fb2 fb2b vdd vss tspc_div2
Vrst rstb 0 PWL(0 0 {topen} 0 {topen+50p} {vdd})
Xpfd refb fb rstb up upb dn dnb vdd vss pfd
Xws up dn rstb wlate vdd vss wsamp
Ven en 0 {vdd*enp}
Vpre pre 0 0
Vfast fast 0 0
Vi2 icp2 0 0
Vi1 icp1 0 0
Vi0 icp0 0 {vdd}
Vben bias_en 0 {vdd}
Xbias bias_en vbn vb ibias vdd vss bias
Vvc vctrl 0 {vc}
Xcp up upb dn dnb en pre icp2 icp1 icp0 fast vctrl ibias vdd vss cp

* KLU as the linear solver (no .noise here).
.options method=trap klu

.control
set num_threads=1
let tcyc = 1/240e6
let hc = tcyc/2
let bad = 0
let b0 = 0
* the cycles' nominal offsets (s), 0..23 (cycles 0-1 are not read)
let onom = 0*vector(24)
let onom[2] = -20e-12
let onom[3] = -20e-12
let onom[6] = 20e-12
let onom[7] = 20e-12
let onom[8] = 100e-12
let onom[9] = 100e-12
let onom[10] = -100e-12
let onom[11] = -100e-12
let onom[12] = 300e-12
let onom[13] = 300e-12
let onom[14] = 300e-12
let onom[15] = 1000e-12
let onom[16] = 1000e-12
let onom[17] = 1000e-12
let onom[18] = -300e-12
let onom[19] = -300e-12
let onom[20] = -300e-12
let onom[21] = -1000e-12
let onom[22] = -1000e-12
let onom[23] = -1000e-12

* --- base: fb - refb over cycles 1-2 with ref unshifted
alterparam cal = 1
alterparam base = 0
reset
let tcal = 3e-9 + 3.5*tcyc
tran 1p $&tcal 0 20p
let vhalf = v(vh)[0]
meas tran ta when v(refb)=$&vhalf rise=2 > /dev/null
let tx = ta - hc
meas tran fa when v(fb)=$&vhalf rise=1 from=$&tx > /dev/null
meas tran tb when v(refb)=$&vhalf rise=3 > /dev/null
let tx = tb - hc
meas tran fbb when v(fb)=$&vhalf rise=1 from=$&tx > /dev/null
let b0 = ((fa - ta) + (fbb - tb))/2
let b0 = b0 - tcyc*floor(b0/tcyc + 0.5)
destroy all
alterparam cal = 0
alterparam base = $&b0

* --- the three vctrl points: offsets and charges of every read cycle
let oc = vector(72)
let qc = vector(72)
let leak = 0*vector(2)
foreach k 0 1 2
  alterparam vsel = $k
  alterparam enp = 1
  let kv = $k
  let nc = 8
  if kv = 1
    let nc = 24
  end
  let tstop = 3e-9 + (nc + 1.5)*tcyc
  reset
  tran 1p $&tstop 0 20p
  let tend = time[length(time)-1]
  if tend < tstop - 1e-12
    echo "pfdcp error: the transient stopped early at window point $k"
    quit 1
  end
  let vhalf = v(vh)[0]
  let j = 2
  while j < nc
    let jj = j + 1
    meas tran tr when v(refb)=$&vhalf rise=$&jj > /dev/null
    let ta = tr - hc
    let tb = tr + hc
    meas tran tf when v(fb)=$&vhalf rise=1 from=$&ta > /dev/null
    meas tran qq integ i(vvc) from=$&ta to=$&tb > /dev/null
    let ix = 24*kv + j
    let oc[ix] = tf - tr
    let qc[ix] = qq
    if abs(tf - tr - onom[j]) > 10e-12
      let bad = 1
    end
    let j = j + 1
  end
  destroy all
end
if bad > 0
  echo "pfdcp error: a cycle's offset is more than 10 ps from the one set"
  quit 1
end

* --- near lock at each vctrl point: pair means at -20, 0, +20 ps, the zero-charge offset between them
* (the static phase error; past the ends, the end segment carried on) and the slopes on either side
let spe = 0
let icpmin = 1
let iu = vector(3)
let id = vector(3)
let t0s = vector(3)
let zx = vector(3)
let zq = vector(3)
foreach k 0 1 2
  let kv = $k
  let m = 0
  while m < 3
    let ix = 24*kv + 2 + 2*m
    let zx[m] = (oc[ix] + oc[ix+1])/2
    let zq[m] = (qc[ix] + qc[ix+1])/2
    let m = m + 1
  end
  * the segment holding the zero: the first whose upper end is not below 0, else the last
  let s = 1
  if zq[1] >= 0
    let s = 0
  end
  let tz = zx[s] - zq[s]*(zx[s+1] - zx[s])/(zq[s+1] - zq[s])
  let t0s[kv] = tz
  let iu[kv] = (zq[2] - zq[1])/(zx[2] - zx[1])
  let id[kv] = (zq[1] - zq[0])/(zx[1] - zx[0])
  if iu[kv] < 1e-5
    echo "pfdcp error: no up gain near lock at window point $k"
    quit 1
  end
  if id[kv] < 1e-5
    echo "pfdcp error: no down gain near lock at window point $k"
    quit 1
  end
  if abs(tz) > spe
    let spe = abs(tz)
  end
  if iu[kv] < icpmin
    let icpmin = iu[kv]
  end
  if id[kv] < icpmin
    let icpmin = id[kv]
  end
end

* hold: en = 0, the pump's current into the held vctrl
foreach k 0 1 2
  alterparam vsel = $k
  alterparam enp = 0
  reset
  op
  if abs(i(vvc)) > leak[0]
    let leak[0] = abs(i(vvc))
  end
  destroy all
end

* transfer (T17) at vdd/2: each offset's charge against Icp*dt, Icp the pump's gain in lock on the
* offset's side over 0..100 ps. Below 150 ps the error is taken against Imax*150 ps, Imax the larger of
* the two: 20 % of it is Imax*30 ps, the most net charge at lock that the static phase error row (30 ps)
* allows, so near 0 the check is never tighter than that row.
let qx = vector(7)
let ox = vector(7)
let b = 24
let ox[0] = (oc[b+22] + oc[b+23])/2
let qx[0] = (qc[b+22] + qc[b+23])/2
let ox[1] = (oc[b+19] + oc[b+20])/2
let qx[1] = (qc[b+19] + qc[b+20])/2
let ox[2] = (oc[b+10] + oc[b+11])/2
let qx[2] = (qc[b+10] + qc[b+11])/2
let ox[3] = (oc[b+4] + oc[b+5])/2
let qx[3] = (qc[b+4] + qc[b+5])/2
let ox[4] = (oc[b+8] + oc[b+9])/2
let qx[4] = (qc[b+8] + qc[b+9])/2
let ox[5] = (oc[b+13] + oc[b+14])/2
let qx[5] = (qc[b+13] + qc[b+14])/2
let ox[6] = (oc[b+16] + oc[b+17])/2
let qx[6] = (qc[b+16] + qc[b+17])/2
let iu1 = (qx[4] - qx[3])/(ox[4] - ox[3])
let id1 = (qx[3] - qx[2])/(ox[3] - ox[2])
let terr = 0
let tworst = 0
let tmono = 1
let imax = iu1
if id1 > imax
  let imax = id1
end
let ix = 0
while ix < 7
  let ic = iu1
  if ox[ix] < 0
    let ic = id1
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
let base_ps = b0*1e12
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
let up100 = iu1*1e6
let dn100 = id1*1e6
let leak_na = leak[0]*1e9
echo "spe_ps = $&spe_ps"
echo "base_ps = $&base_ps"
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
echo "icp_up_100_ua = $&up100"
echo "icp_dn_100_ua = $&dn100"
echo "leak_na = $&leak_na"
echo "transfer_err_pct = $&terr"
echo "transfer_worst_ps = $&tworst"
echo "transfer_monotonic = $&tmono"
let qxf = qx*1e15
let oxp = ox*1e12
echo "transfer charges a cycle (fC) at the offsets (ps) below:"
print qxf
print oxp
* The run record: this ngspice process's CPU so far, in pfdcp_run.txt (the CI times document).
shell sh $ROOT/benches/ngspice_cpu.sh pfdcp
.endc
.end
