* =====================================================================================================
* cml_div2.spice: CML divide-by-two, master-slave cml_latch pair
* =====================================================================================================
.subckt cml_div2 ckp ckn rstb qp qn vbn vdd vss
* master: data from the slave, crossed
xmaster qn qp ckp ckn rstb mp mn vbn vdd vss cml_latch
* slave: data from the master, clock swapped
xslave mp mn ckn ckp rstb qp qn vbn vdd vss cml_latch
.ends cml_div2

* CML divide-by-two with chosen clear states (cml_latchc): ca the master's, cb the slave's (1 = qp high).
* The wake code sets them so that neither latch moves when the release comes (Radtank design review, T5).
.subckt cml_div2c ckp ckn rstb ca cb qp qn vbn vdd vss
xmaster qn qp ckp ckn rstb ca mp mn vbn vdd vss cml_latchc
xslave mp mn ckn ckp rstb cb qp qn vbn vdd vss cml_latchc
.ends cml_div2c

* The first CML divider of the chain: cml_div2c, and a selector (cml_mux2) that passes its master's
* outputs (s = 0) or its slave's (s = 1): quadrature, half an ILFD period apart, so the next stage's
* clock moves in half-ILFD-period steps. Master open while ckp > ckn, slave while ckn > ckp.
.subckt cml_div2q ckp ckn rstb ca cb s sb qp qn vbn vdd vss
xmaster sn sp ckp ckn rstb ca mp mn vbn vdd vss cml_latchc
xslave mp mn ckn ckp rstb cb sp sn vbn vdd vss cml_latchc
xsel mp mn sp sn s sb qp qn vbn vdd vss cml_mux2
.ends cml_div2q
