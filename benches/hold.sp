* hold: the filter's droop through the logic's standby sequence (bias cell, pump, filter, vwin, varactors)
* =====================================================================================================
* hold.sp: standby hold of vctrl, as the chip has it (Radtank design review, T1)
* =====================================================================================================
* The logic's standby sequence (rtl/rt_seq.sv, S_STBY): cp_en and pfd_rstb fall on a falling clk edge,
* then bias_en, vco_en and div_en fall on the rising edge a clk and a half later (12 ns at 123 MHz).
* pfd_rstb = 0 clears both PFD flip-flops and holds them cleared, so up = dn = 0 (upb = dnb = vdd)
* are driven here by sources; div_en drives nothing on vctrl. Everything that touches vctrl in the
* analog top is here: the bias cell, the pump (code 01), the filter, the window comparators (en =
* bias_en, as the top wires them, into the logic's 5 fF inputs) and the oscillator with its coil (its
* varactors on vtune = vctrl). vco_en is low from the start: the tank stopped, as standby leaves it,
* its varactor gates on their rppd biases from vdd (running it before the sequence would cost steps
* of the 8 GHz cycle and adds no leak path).
*
* vctrl is held at the lock point by Vh through a 1 mohm switch: i(Vh) is then the whole current into vctrl
* from every device (C2 and the R-C1 branch carry nothing at a held voltage, nz having settled in the
* operating point). Three lock points: the window's ends (0.30 V, vdd - 0.30 V) and vdd/2. At each:
*   hold_on_na      the hold current with the bias still on (cp_en = 0 only), before the sequence
*   droop_3us_na    the current into vctrl in the standby state, mean over the 3 us run's last third
*   droop_dc_na     the same in the standby state's operating point (bias_en = 0 at DC): the rate that
*                   the slowest node tends to. The pump's nodes settle within about 1 us; the window
*                   comparators' tail nodes float with en = 0 and drift for tens of microseconds,
*                   moving the gate current of their inputs on vctrl (Radtank design notes, "Standby
*                   hold"). The rate over 100 us lies between the two.
*   droop_na        whichever of the two is the larger, with its sign (the row's figure)
*   droop_mv_100us  vctrl's change after 100 us of standby: the charge the run delivered after the
*                   sequence (switching kicks included) plus droop_na over the rest of the 100 us, on
*                   C1 + C2 (measured on a second filter instance by an ac run at 100 Hz)
*   vbp_standby_v, dump_standby_v   the pump's source gate and dummy node in the standby state
* `tfree` (the time at which vctrl is let go from the lock point) serves the long run outside CI, a copy
* of this circuit run to 100 us held and free (benches/hold.py).
* The model bench runs this deck's text in its own ngspice run and reads hold_droop.txt (written
* below by print: index, vlock, droop_mv_100us, droop_na, a row each point) for its relock.
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice

.param vsel = 1
.param vlock = {vsel == 0 ? 0.3 : (vsel == 1 ? vdd/2 : vdd - 0.3)}
.param tseq = 20n
.param tfree = 1
* bon = 0: bias_en low from the start (the standby state's operating point)
.param bon = 1

Vdd vdd 0 {vdd}
* the logic's outputs: cp_en and pfd_rstb already low; bias_en falls at tseq; vco_en low
Vcp cp_en 0 0
Vpre pre 0 0
* fast relock off in standby (the logic holds fast low outside a restart)
Vfast fast 0 0
Vbias bias_en 0 PWL(0 {vdd*bon} {tseq} {vdd*bon} {tseq+50p} 0)
Vvco vco_en 0 0
Vi2 icp2 0 0
Vi1 icp1 0 0
Vi0 icp0 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vb4 band4 0 {vdd}
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0

Xbias bias_en vbn vb ibias vdd 0 bias
Xcp up upb dn dnb cp_en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 cp
Xlpf vctrl fast vdd 0 lpf
Xvwin vctrl bias_en vlo vhi vdd 0 vwin
Clo vlo 0 5f
Chi vhi 0 5f
Xvco tp tn vctrl band4 band3 band2 band1 band0 vco_en vdd 0 vco

* vctrl held at the lock point through a closed switch, opened at tfree (never, in 3 us, unless the
* long run asks): free from the lock point after it
Vh vh 0 {vlock}
Vsw swc 0 PWL(0 1 {tfree} 1 {tfree+1n} 0)
Sh vh vctrl swc 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1m roff=1e15

* C1 + C2 of the filter: a second instance, driven by 1 A ac
Xlpfc cm fast vdd 0 lpf
Iac 0 cm dc 0 ac 1
Rac cm 0 1e12

* gear: vctrl is held through a source, and trap rings in the capacitor currents there (about a
* microampere of alternating error at every step); gear does not, and nothing here oscillates.
* rshunt: 5e11 ohm from every node to ground (at most 2.5 pA a node at vdd; 0.05 % of the row's 5 nA at
* vctrl). Without it the transient's operating point fails at tt, -40 C, 1.14 V (gmin and source
* stepping and the transient op all fail, "trouble with node xcp.sn": the standby nodes' leakage is
* femtoamperes there). 1e14 ohm ran that crossing but left ff (-40 C) to the transient op and failed
* there under both circuit faults; 1e12 ohm ran every point until the filter was scaled to the gain in
* lock (R 7.33 k, C1 77.7 p), then failed the transient op at ff (-40 C, 1.26 V), and 2e12 at ff, -40 C,
* 1.14 V; 5e11 ohm finds every operating point at the three corners, the twelve crossings and under both
* circuit faults, and moves the row's figure at ss by 0.2 % against 2e12 (Radtank design notes,
* "Standby hold"; "The loop's gain in lock")
.options method=gear rshunt=5e11

.control
set num_threads=1
set width=300
set nobreak
let ct = vector(2)
ac lin 1 100 100
let ctot = -1/(2*pi*100*imag(v(cm)))
let ct[0] = ctot
destroy all
let vl = vector(3)
let dmv = vector(3)
let dna = vector(3)
let d3 = vector(3)
let ddc = vector(3)
let hon = vector(3)
let vbps = vector(3)
let dumps = vector(3)
let qrv = vector(3)
let trv = vector(3)
foreach k 0 1 2
  alterparam vsel = $k
  alterparam bon = 1
  reset
  tran 1n 3u 0 10n
  let tend = time[length(time)-1]
  if tend < 2.999e-6
    echo "hold error: the transient stopped at window point $k"
    quit 1
  end
  linearize i(vh) v(vh)
  * i(vh): the current that vctrl's devices push into it (positive charges vctrl)
  let q = integ(i(vh))
  let n = length(time)
  let n2 = floor(2*n/3)
  let ib = mean(i(vh)[n2,n-1])
  let vl[$k] = v(vh)[0]
  let hon[$k] = i(vh)[10]*1e9
  let d3[$k] = ib*1e9
  let qrv[$k] = q[n-1] - q[20]
  let trv[$k] = time[n-1] - 20e-9
  destroy all
  * the standby state's operating point: the rate that the slowest node tends to
  alterparam bon = 0
  reset
  op
  let ddc[$k] = i(vh)*1e9
  let vbps[$k] = v(xcp.vbp)
  let dumps[$k] = v(xcp.dump)
  destroy all
  let dna[$k] = d3[$k]
  if abs(ddc[$k]) > abs(d3[$k])
    let dna[$k] = ddc[$k]
  end
  let dmv[$k] = (qrv[$k] + dna[$k]*1e-9*(100e-6 - trv[$k]))/ct[0]*1e3
end
let ctot_pf = ct[0]*1e12
echo "ctot_pf = $&ctot_pf"
foreach k 0 1 2
  let x1 = vl[$k]
  let x2 = hon[$k]
  let x3 = d3[$k]
  let x4 = ddc[$k]
  let x5 = dna[$k]
  let x6 = dmv[$k]
  let x7 = vbps[$k]
  let x8 = dumps[$k]
  echo "vlock_v = $&x1"
  echo "hold_on_na = $&x2"
  echo "droop_3us_na = $&x3"
  echo "droop_dc_na = $&x4"
  echo "droop_na = $&x5"
  echo "droop_mv_100us = $&x6"
  echo "vbp_standby_v = $&x7"
  echo "dump_standby_v = $&x8"
end
print vl dmv dna > hold_droop.txt
* The run record: this ngspice process's CPU so far, in hold_run.txt (the CI times document).
shell sh $ROOT/benches/ngspice_cpu.sh hold
.endc
.end
