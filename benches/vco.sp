* Radtank oscillator bench: every band 0..31 at vtune = 0.30 V, vdd/2 and vdd-0.30 V (the pump window),
* =====================================================================================================
* vco.sp: every band at three vtune points, supply pushing
* =====================================================================================================
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/ilfd.spice

* Supplies: the core alone on vddc (for its power), the output buffer on vddb.
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 0.6
vb4 band4 0 0
vb3 band3 0 0
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0

xvco tp tn vtune band4 band3 band2 band1 band0 en vddc 0 vco

* The real loads (Radtank architecture, "Benches and figures"). Output buffer into the serializer's
* clock input (40 fF + 20 fF wire a side), its vbn from the real bias cell; on tp the real ILFD
* (spice/ilfd.spice, trim 8, vb from the same bias cell), as the oscillator sweep of the model and
* loop benches has them. The bias cell and the ILFD run from their own supply vddl, so that the core's
* and the buffer's powers are their own; ibias (the pump's reference) sinks into 1 kohm.
vddl vddl 0 {vdd}
xbias en vbn vb ibias vddl 0 bias
vibias ibias nib 0
rib nib 0 1k
xbuf tp tn outp outn vbn en vddb 0 cml_buf
cop outp 0 60f
con outn 0 60f
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xilfd op on tp vb trim3 trim2 trim1 trim0 en vddl 0 ilfd

* Columns of vco_table.txt: band, vtune, frequency, single-ended tp amplitude, core supply current,
* buffer output peak-to-peak differential swing, buffer supply current.

* Start-up kick: the tank starts 0.4 V apart (the operating point is solved with these held).
.ic v(tp)=0.8 v(tn)=0.4
.options method=trap

.control
op
let vx = v(vddc)
setplot const
let vddv = op1.vx
let vts = vector(3)
let vts[0] = 0.3
let vts[1] = vddv/2
let vts[2] = vddv-0.3
echo "band vtune f_hz amp_v icore_a bufpp_v ibuf_a" > vco_table.txt
let b = 0
while b < 32
  * band bits: band4 is the MSB
  let r = b
  let bit4 = floor(r/16)
  let r = r - 16*bit4
  let bit3 = floor(r/8)
  let r = r - 8*bit3
  let bit2 = floor(r/4)
  let r = r - 4*bit2
  let bit1 = floor(r/2)
  let bit0 = r - 2*bit1
  let v4 = bit4*vddv
  let v3 = bit3*vddv
  let v2 = bit2*vddv
  let v1 = bit1*vddv
  let v0 = bit0*vddv
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  let k = 0
  while k < 3
    let vt = vts[k]
    alter vtune dc = $&vt
    * 2.4 ps max step: 50 steps a cycle up to 8.3 GHz; the tank settles within 0.5 ns of the kick
    save v(tp) v(tn) v(outp) v(outn) vddc#branch vddb#branch
    tran 2.4p 2.6n 0 2.4p
    let vd = v(tp) - v(tn)
    let t1 = 0
    let t2 = 0
    let vo = v(outp) - v(outn)
    * meas results go to /dev/null: the bench prints its figures only through vco_post.py
    meas tran t1 when vd=0 rise=1 from=1n > /dev/null
    meas tran t2 when vd=0 rise=11 from=1n > /dev/null
    meas tran vmax max v(tp) from=1n to=2.6n > /dev/null
    meas tran vmin min v(tp) from=1n to=2.6n > /dev/null
    meas tran icore avg vddc#branch from=1n to=2.6n > /dev/null
    meas tran omax max vo from=1n to=2.6n > /dev/null
    meas tran omin min vo from=1n to=2.6n > /dev/null
    meas tran ibuf avg vddb#branch from=1n to=2.6n > /dev/null
    if t2 > t1
      let f = 10/(t2-t1)
    else
      let f = 0
    end
    let amp = (vmax-vmin)/2
    let ic = -icore
    let opp = omax - omin
    let ib = -ibuf
    echo "$&b $&vt $&f $&amp $&ic $&opp $&ib" >> vco_table.txt
    set dp = $curplot
    setplot const
    destroy $dp
    let k = k + 1
  end
  let b = b + 1
end
* Supply pushing: band 16 (10000), vtune at vdd/2 of the nominal supply, the core's supply vddc at
* vdd x 0.98 and x 1.02; 4.5 ns runs, frequency over 20 periods from 1.5 ns (to 4.3 ns at 7.2 GHz). Columns of push.txt:
* vddc, frequency.
alter vb4 dc = $&vddv
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
let vt = vddv/2
alter vtune dc = $&vt
echo "vddc f_hz" > push.txt
let ks = vector(2)
let ks[0] = 0.98
let ks[1] = 1.02
let k = 0
while k < 2
  let vc = ks[k]*vddv
  alter vddc dc = $&vc
  save v(tp) v(tn)
  tran 2.4p 4.5n 0 2.4p
  let vd = v(tp) - v(tn)
  let t1 = 0
  let t2 = 0
  meas tran t1 when vd=0 rise=1 from=1.5n > /dev/null
  meas tran t2 when vd=0 rise=21 from=1.5n > /dev/null
  if t2 > t1
    let f = 20/(t2-t1)
  else
    let f = 0
  end
  echo "$&vc $&f" >> push.txt
  set dp = $curplot
  setplot const
  destroy $dp
  let k = k + 1
end
* The run record: this ngspice process's CPU so far, in vco_run.txt (the CI times document).
shell sh $ROOT/benches/ngspice_cpu.sh vco
.endc
.end
