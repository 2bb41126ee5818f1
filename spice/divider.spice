* =====================================================================================================
* divider.spice: divider chain, ILFD to fb, N = 32
* =====================================================================================================
* needs: spice/coils.spice, spice/ilfd.spice, spice/cml_div2.spice
.subckt divider inj vb trim3 trim2 trim1 trim0 en rstb fb vbn vdd vss
xilfd d2p d2n inj vb trim3 trim2 trim1 trim0 en vdd vss ilfd
xd4 d2p d2n rstb d4p d4n vbn vdd vss cml_div2
xd8 d4p d4n rstb d8p d8n vbn vdd vss cml_div2
xc2c d8p d8n d8 vdd vss cml2cmos
xd16 d8 rstb d16 d16b vdd vss tspc_div2
xd32 d16 rstb fb fbb vdd vss tspc_div2
.ends divider
