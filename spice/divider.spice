* =====================================================================================================
* divider.spice: divider chain, ILFD to fb, N = 32
* =====================================================================================================
* needs: spice/coils.spice, spice/ilfd.spice, spice/cml_div2.spice
* fb leaves through the reference's receiver cell (refbuf, 2.5u/1u then 7.5u/3u inverters), so that the
* PFD's two inputs have the same driver and nearly the same load: from the fb/2 stage's own 2u/1u
* output, fb's edge was 68 ps (20-80 %) against refb's far faster one, and the PFD's zero-charge offset
* moved by -16 to -27 ps (Radtank design review, T34); with the buffer, 8 ps at most over the window at
* tt and ss in the pfdcp deck (by hand, no mismatch).
* The wake code (Radtank design review, T5). wk3..wk0 place the first fb rising edge after the release
* n = code + 13 half-ILFD periods of the chain's count on: each LSB half an ILFD period later; code 8
* is the former fixed clear state (0,1,0,1) less two half-periods, about centred at tt with the
* selector's delay. The count is n = q + 4 c8 + 8 c16 + 16 c32:
* - q (0..3, half-periods): the first divider's master or slave clocks the second (its selector), and
*   the first divider's clear state, so that its chosen output rests low (q = 2, 3) or high (q = 0, 1);
* - c8 (two ILFD periods): the second divider's clear state (its output starts high or low into the
*   crossed cml2cmos); its master's clear state follows its clock's resting level, so no latch moves
*   at the release;
* - c16 (four): the fb/4 stage's clear state (its q, the fb/2 stage's clock, starts high or low);
* - c32 (eight): the fb/2 stage's clear state (fb starts high or low).
* Every stage is clocked by the same output of the stage before whatever the code, so each step is
* the same edges of the same devices.
* wpol = 1 mirrors the first divider (the release retimed on ckn, wrel): its other latch moves first,
* its selector takes the other latch, and the chain counts as if the ILFD's outputs were swapped.
* wdec decodes the code; every control is static while the chain runs.
* d2p/d2n, the ILFD's output, clock the release's retiming latches.
.subckt divider inj vb trim3 trim2 trim1 trim0 en rstb wk3 wk2 wk1 wk0 wpol fb d2p d2n vbn vdd vss
xilfd d2p d2n inj vb trim3 trim2 trim1 trim0 en vdd vss ilfd
xdec wk3 wk2 wk1 wk0 wpol sel selb ca cb a8 b8 c16 c32 vdd vss wdec
xd4 d2p d2n rstb ca cb sel selb d4p d4n vbn vdd vss cml_div2q
xd8 d4p d4n rstb a8 b8 d8p d8n vbn vdd vss cml_div2c
* d8 crossed into the cml2cmos: d8 = not d8p
xc2c d8n d8p d8 vdd vss cml2cmos
xd16 d8 rstb c16 d16 vdd vss tspc_div2c
xd32 d16 rstb c32 fbr vdd vss tspc_div2c
xfbbuf fbr fb vdd vss refbuf
.ends divider
