* chain: the divider chain below the ILFD, cml_div2 -> cml_div2 -> cml2cmos -> tspc_div2 -> tspc_div2
* =====================================================================================================
* chain.sp: divider chain below the ILFD, released from reset
* =====================================================================================================
.include $ROOT/spice/cml_div2.spice

.param flo=3.55e9 fhi=4.25e9

* the bias cell, on its own supply
vddb vddb 0 {vdd}
venb enb 0 {vdd}
xbias enb vbn vbx ibias vddb 0 bias
vibias ibias nib 0
rib nib 0 1k

* reset, common to both chains
vrst rstb 0 pwl(0 0 3n 0 3.05n {vdd})

* chain at 3.55 GHz
vddl vddl 0 {vdd}
vckpl ckpl 0 sin({vdd-0.05} 0.3 {flo})
vcknl cknl 0 sin({vdd-0.05} -0.3 {flo})
xd1l ckpl cknl rstb q1pl q1nl vbn vddl 0 cml_div2
xd2l q1pl q1nl rstb q2pl q2nl vbn vddl 0 cml_div2
xccl q2pl q2nl cl vddl 0 cml2cmos
xt1l cl rstb t1l t1bl vddl 0 tspc_div2
xt2l t1l rstb t2l t2bl vddl 0 tspc_div2
* fb load: the PFD input and the fb/2 TSPC clock
cfbl t2l 0 10f

* chain at 4.25 GHz
vddh vddh 0 {vdd}
vckph ckph 0 sin({vdd-0.05} 0.3 {fhi})
vcknh cknh 0 sin({vdd-0.05} -0.3 {fhi})
xd1h ckph cknh rstb q1ph q1nh vbn vddh 0 cml_div2
xd2h q1ph q1nh rstb q2ph q2nh vbn vddh 0 cml_div2
xcch q2ph q2nh ch vddh 0 cml2cmos
xt1h ch rstb t1h t1bh vddh 0 tspc_div2
xt2h t1h rstb t2h t2bh vddh 0 tspc_div2
cfbh t2h 0 10f

* observers, ideal: each crosses zero where its signal crosses vdd/2 (or where ckp - ckn crosses 0)
bdr dr 0 v = v(rstb) - {vdd/2}
bdil dil 0 v = v(ckpl) - v(cknl)
bdih dih 0 v = v(ckph) - v(cknh)
bdol dol 0 v = v(t2l) - {vdd/2}
bdoh doh 0 v = v(t2h) - {vdd/2}
bdcl dcl 0 v = v(cl) - {vdd/2}
bdch dch 0 v = v(ch) - {vdd/2}
* 1 while the cml2cmos output is above vdd/2: its average over whole periods is the duty cycle
bhcl hcl 0 v = v(cl) > {vdd/2} ? 1 : 0
bhch hch 0 v = v(ch) > {vdd/2} ? 1 : 0

.options method=trap
* 50 steps a cycle at 4.25 GHz: 4.7 ps; 6 output periods at 3.55 GHz after release
.tran 4.7p 31n

.control
run
* measures go to a file in the run folder: stdout carries the figures only
* --- edge counts: rising zero crossings of a vector within (ta, tb]
let n = length(time)
let n1 = n - 1
let n2 = n - 2
let tm = time[1,n1]
* output rising edges, both chains (mean x length counts them; rounded against float error)
let ol0 = v(dol)[0,n2]
let ol1 = v(dol)[1,n1]
let oh0 = v(doh)[0,n2]
let oh1 = v(doh)[1,n1]
let nol = floor(mean((ol0 lt 0) * (ol1 ge 0)) * length(ol0) + 0.5)
let noh = floor(mean((oh0 lt 0) * (oh1 ge 0)) * length(oh0) + 0.5)
let nolv = nol
let nohv = noh
meas tran trel when v(dr)=0 rise=1 >> chain_meas.log
meas tran tl1 when v(dol)=0 rise=1 >> chain_meas.log
meas tran tl2 when v(dol)=0 rise=2 >> chain_meas.log
meas tran tln when v(dol)=0 rise=$&nolv >> chain_meas.log
meas tran th1 when v(doh)=0 rise=1 >> chain_meas.log
meas tran th2 when v(doh)=0 rise=2 >> chain_meas.log
meas tran thn when v(doh)=0 rise=$&nohv >> chain_meas.log
* input rising edges between output edges 2 and last
let il0 = v(dil)[0,n2]
let il1 = v(dil)[1,n1]
let ih0 = v(dih)[0,n2]
let ih1 = v(dih)[1,n1]
let wl = (tm gt tl2) * (tm le tln)
let wh = (tm gt th2) * (tm le thn)
let nil = floor(mean((il0 lt 0) * (il1 ge 0) * wl) * length(il0) + 0.5)
let nih = floor(mean((ih0 lt 0) * (ih1 ge 0) * wh) * length(ih0) + 0.5)
let okl = (nil eq 16 * (nol - 2)) * (nol ge 5)
let okh = (nih eq 16 * (noh - 2)) * (noh ge 5)
* --- duty cycle of cml2cmos over 8 whole periods, from its 10th rising edge
meas tran cl10 when v(dcl)=0 rise=10 >> chain_meas.log
meas tran cl18 when v(dcl)=0 rise=18 >> chain_meas.log
meas tran ch10 when v(dch)=0 rise=10 >> chain_meas.log
meas tran ch18 when v(dch)=0 rise=18 >> chain_meas.log
meas tran dutl avg v(hcl) from=cl10 to=cl18 >> chain_meas.log
meas tran duth avg v(hch) from=ch10 to=ch18 >> chain_meas.log
let dl = 100 * dutl
let dh = 100 * duth
let duty = dl
if abs(dh - 50) > abs(dl - 50)
  let duty = dh
end
* --- power over whole output periods (edge 2 to last)
meas tran ivl avg i(vddl) from=tl2 to=tln >> chain_meas.log
meas tran ivh avg i(vddh) from=th2 to=thn >> chain_meas.log
meas tran vdv avg v(vddh) from=th2 to=thn >> chain_meas.log
let pl = -1000 * ivl * vdv
let ph = -1000 * ivh * vdv
let lath = 1e9 * (th1 - trel)
let latl = 1e9 * (tl1 - trel)
* counts, kept in the run folder for a look
print nol noh nil nih dl dh >> chain_meas.log
echo "div16_lo = $&okl"
echo "div16_hi = $&okh"
echo "latency_ns = $&lath"
echo "latency_lo_ns = $&latl"
echo "duty_pct = $&duty"
echo "chain_power_mw = $&ph"
echo "chain_power_lo_mw = $&pl"
.endc
.end
