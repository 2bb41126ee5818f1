* =====================================================================================================
* vco.spice: LC oscillator, vco_core on its coil
* =====================================================================================================
.subckt vco tp tn vtune band4 band3 band2 band1 band0 en vdd vss
xcore tp tn vtune band4 band3 band2 band1 band0 en vdd vss vco_core
* l = 1 nH differential: 0.75-0.95 pF a side for 8.25-7.30 GHz, of which the pair, varactors,
* bank and loads give most, so little fixed MIM is needed; Rp = Q*w*L = 490 ohm, so 2.7 mA swings
* the tank rail to rail. f0 = 7.8 GHz sets the coil's series R (4.9 ohm) at band centre; cox = 50 fF
* is a first guess for the oxide capacitance of a 1 nH top-metal octagon (about 200 um across).
xl tp tn vss coil_pi l=1n f0=7.8g q=10 cox=50f
.ends vco
