* ==============================================================================
* coil.spice          differential tank coil as a pi model
* ==============================================================================
* The centre tap ct is tied to vdd by the top netlist, and vss is the global
* ground 0. The coil is placed outside every drawn cell.
.subckt coil tp tn ct

* halves and their loss
* Two uncoupled halves of 0.6 nH give 1.209 nH differential at 3.2 GHz with the
* pi capacitances. R0 and its coefficients (tnom 27 C) were solved for Q of the
* differential impedance at 3.2 GHz with those capacitances included.
*   temp     Q     R a half
*   -40 C    12    0.9979 ohm
*    27 C    11    1.0887 ohm
*    85 C    10    1.1975 ohm
Lp tp mp 0.6n
Rp mp ct 1.08866 tc1=1.50106e-3 tc2=3.84200e-6
Ln tn mn 0.6n
Rn mn ct 1.08866 tc1=1.50106e-3 tc2=3.84200e-6

* substrate, the shunt arms
Csp tp 0 30f
Csn tn 0 30f
.ends coil
