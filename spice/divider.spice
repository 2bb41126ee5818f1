* =====================================================================================================
* divider.spice: divider chain, ILFD to fb, N = 32
* =====================================================================================================
* needs: spice/coils.spice, spice/ilfd.spice, spice/cml_div2.spice
* Each stage clears to 0; where a stage's outputs are taken crossed, its next stage (or fb) starts at 1.
* With the d8 and fb stages crossed the chain clears to 0,1,0,1 and its first fb rising edge comes
* 12 ILFD cycles after the release instead of 2: the latency of the release and the chain is taken off
* the first fb cycle, so the first fb edge lands on the ref edge after the one that released it (wrel).
* d2p/d2n, the ILFD's output, clock the release's retiming flip-flop.
.subckt divider inj vb trim3 trim2 trim1 trim0 en rstb fb d2p d2n vbn vdd vss
xilfd d2p d2n inj vb trim3 trim2 trim1 trim0 en vdd vss ilfd
xd4 d2p d2n rstb d4p d4n vbn vdd vss cml_div2
xd8 d4p d4n rstb d8p d8n vbn vdd vss cml_div2
* d8 crossed: starts at 1
xc2c d8n d8p d8 vdd vss cml2cmos
xd16 d8 rstb d16 d16b vdd vss tspc_div2
* fb is the last stage's qb: starts at 1
xd32 d16 rstb fbq fb vdd vss tspc_div2
.ends divider
