* =====================================================================================================
* ilfd.spice: injection-locked /2, ilfd_core on its coil
* =====================================================================================================
* needs: spice/coils.spice
.subckt ilfd op on inj vb trim3 trim2 trim1 trim0 en vdd vss
xcore op on inj vb trim3 trim2 trim1 trim0 en vdd vss ilfd_core
* l = 4.5 nH differential: with the core (wire loads included) and the first CML divider on op/on
* it spans 3.33-4.37 GHz at tt and 3.22-4.28 GHz at ss (bench ilfd), and each code locks over
* +-5.75 % or more of its input at the oscillator's least swing, so the oscillator's whole range is
* divided right at some code at every corner. Its Rp = (wL)^2/R rises
* as f^2 (1.4 kohm at the top); the core's 1.05 kohm shunt flattens that so one 1 mA tail
* gives about 0.25-0.49 V peak a side locked, over all 16 codes and the corners.
* f0 = 3.9 GHz sets the series R at the centre of the divider's band; cox = 40 fF is the oxide
* capacitance of a ~4.5 nH top-metal octagon (~200 um), half at each end.
xl op on vdd vss coil_ct_pi l=4.5n f0=3.9g q=10 cox=40f
.ends ilfd
