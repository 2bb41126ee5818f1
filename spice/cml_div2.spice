* cml_div2: CML divide-by-two, two cml_latch leaves as a master-slave flip-flop with inverted feedback.
* Used twice below the ILFD: the first clocked by the ILFD outputs (3.55-4.25 GHz, common mode
* vdd - 0.05 V), the second by the first's outputs (1.77-2.13 GHz, common mode about vdd - 0.23 V).
*
* - The master is transparent while ckp > ckn, the slave while ckn > ckp (its clock pins are swapped),
*   so qp/qn change once a clock period, on the falling edge of ckp - ckn.
* - Inverted feedback: the master's data is the slave's output crossed (dp = qn, dn = qp).
* - rstb = 0 puts both latches in qp low, qn high. On release the first clock half in which the master
*   is transparent sets its qp high (dp = qn = high), and the next half carries it to qp: the first edge
*   of qp is a rising one, one to one and a half clock periods after release.
* - The slave drives the outputs and, for the second divider, the next stage's clock pair; the master
*   drives only the slave's data pair, so its load is light and the feedback path is the fastest.
* - Both latches take their tail bias from the same vbn line (k = 10, 1 mA each): 2.4 mW a divider.
*
* Ports: ckp ckn rstb qp qn vbn vdd vss
.subckt cml_div2 ckp ckn rstb qp qn vbn vdd vss
* master: data from the slave, crossed
xmaster qn qp ckp ckn rstb mp mn vbn vdd vss cml_latch
* slave: data from the master, clock swapped
xslave mp mn ckn ckp rstb qp qn vbn vdd vss cml_latch
.ends cml_div2
