* =====================================================================================================
* coils.spice: pi models of the coils, Q = 10
* =====================================================================================================
* l: differential inductance; f0: tank frequency (sets R = 2*pi*f0*l/q); cox: whole oxide capacitance, half at each end

* Differential coil between p and n.
.subckt coil_pi p n vss l=1n f0=7.8g q=10 cox=40f
L1 p m {l}
R1 m n {2*3.14159265*f0*l/q}
C1 p vss {cox/2}
C2 n vss {cox/2}
.ends coil_pi

* Centre-tapped differential coil: two halves of l/2 each, the tap ct between them.
.subckt coil_ct_pi p n ct vss l=1n f0=3.9g q=10 cox=40f
L1 p m1 {l/2}
R1 m1 ct {3.14159265*f0*l/q}
L2 ct m2 {l/2}
R2 m2 n {3.14159265*f0*l/q}
C1 p vss {cox/2}
C2 n vss {cox/2}
.ends coil_ct_pi
