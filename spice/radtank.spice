* =====================================================================================================
* radtank.spice: analog top, every block as transistors
* =====================================================================================================
* needs: spice/coils.spice, spice/vco.spice, spice/ilfd.spice, spice/cml_div2.spice, spice/divider.spice
.subckt radtank ref outp outn clk fb2 vlo vhi band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ icp2 icp1 icp0 fast cp_en pre pfd_rstb bias_en vco_en div_en div_rstb wk3 wk2 wk1 wk0 wpol wlate vdd vss
* Reference receiver; ref/2 is the logic's clock (its divider is never reset, DR-L5).
xrefbuf ref refb vdd vss refbuf
xclk refb vdd clk clkb vdd vss tspc_div2
* Phase detector, pump, filter and the window comparators on vctrl.
xpfd refb fb prstb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en pre icp2 icp1 icp0 fast vctrl ibias vdd vss cp
xlpf vctrl fast vdd vss lpf
xvwin vctrl bias_en vlo vhi vdd vss vwin
* Bias for the CML tails (vbn), the ILFD tail (vb) and the pump (ibias).
xbias bias_en vbn vb ibias vdd vss bias
* Oscillator with its coil, the output buffer to the serializer, and the divider chain on tp.
xvco tp tn vctrl band4 band3 band2 band1 band0 vco_en vdd vss vco
xbuf tp tn outp outn vbn vco_en vdd vss cml_buf
xdiv tp vb trim3 trim2 trim1 trim0 div_en drstb wk3 wk2 wk1 wk0 wpol fb d2p d2n vbn vdd vss divider
* Divider release: div_rstb sampled on a ref edge, which also opens the PFD (prstb), then retimed
* on the ILFD output (on its other edge while wpol = 1); the chain leaves reset from drstb.
xrel refb div_rstb pfd_rstb d2p d2n vbn wpol relp reln prstb vdd vss wrel
xrc relp reln drstb vdd vss cml2cmos
* The wake trial's sampler: fb late (ref first) at the first comparison after the release gives wlate = 1.
xws up dn prstb wlate vdd vss wsamp
* fb/2 clocks the logic's frequency counter.
xfb2 fb vdd fb2 fb2b vdd vss tspc_div2
.ends radtank
