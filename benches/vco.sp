* Radtank oscillator bench: every band 0..31 at vtune = 0.30 V, vdd/2 and vdd-0.30 V (the pump window),
* frequency and tp amplitude from a short transient each; the table goes to vco_table.txt in the run's
* folder and benches/vco_post.py makes the figures from it. Schematic; signoff supplies models, .temp
* and {vdd}.
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice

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

* The real loads. Output buffer into the serializer's clock input (40 fF + 20 fF wire a side).
* vbn: until the bias cell exists, an ideal 100 uA into a diode-connected sg13_lv_nmos w=2u l=0.5u
* (the bias block's convention for vbn).
ibn vddb vbn 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xbuf tp tn outp outn vbn en vddb 0 cml_buf
cop outp 0 60f
con outn 0 60f
* Stand-in for the ILFD's injection input on tp (the ILFD's own netlist is not loaded here): a
* cap_cmim 6u x 6u into the gate of an sg13_lv_nmos w=10u l=0.13u ng=5, gate biased at 0.5 V through
* about 5 kohm of rppd, source at vss, drain at the ILFD's tail node (held at 0.3 V).
xci tp gi cap_cmim w=6e-6 l=6e-6 m=1
xmi vit gi 0 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
vit vit 0 0.3
vgi vgib 0 0.5
xri gi vgib 0 rppd w=1e-6 l=19e-6 m=1 b=0

* Columns of vco_table.txt: band, vtune, frequency, single-ended tp amplitude, core supply current,
* buffer output peak-to-peak differential swing, buffer supply current (with its vbn diode).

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
.endc
.end
