* =====================================================================================================
* cml_div2.spice: CML divide-by-two, master-slave cml_latch pair
* =====================================================================================================
.subckt cml_div2 ckp ckn rstb qp qn vbn vdd vss
* master: data from the slave, crossed
xmaster qn qp ckp ckn rstb mp mn vbn vdd vss cml_latch
* slave: data from the master, clock swapped
xslave mp mn ckn ckp rstb qp qn vbn vdd vss cml_latch
.ends cml_div2
