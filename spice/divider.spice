* Radtank divider chain, ILFD to fb (Radtank architecture, "Blocks"): the injection-locked /2 on its
* own centre-tapped coil, two CML /2, the CML-to-CMOS converter and two TSPC /2: N = 2*2*2*4 = 32.
* rstb (div_rstb) resets the CML latches and the TSPC stages together, so that a release starts the
* chain from one known state (DR-B4, DR-O4); the ILFD itself has no reset, it follows the oscillator.
* Needs spice/coils.spice, spice/ilfd.spice and spice/cml_div2.spice.
.subckt divider inj vb trim3 trim2 trim1 trim0 en rstb fb vbn vdd vss
xilfd d2p d2n inj vb trim3 trim2 trim1 trim0 en vdd vss ilfd
xd4 d2p d2n rstb d4p d4n vbn vdd vss cml_div2
xd8 d4p d4n rstb d8p d8n vbn vdd vss cml_div2
xc2c d8p d8n d8 vdd vss cml2cmos
xd16 d8 rstb d16 d16b vdd vss tspc_div2
xd32 d16 rstb fb fbb vdd vss tspc_div2
.ends divider
