* coil: differential coil of the apasilo tank as a pi model (hand-written).
* Ports: tp tn ct; the centre tap ct is tied to vdd by the top netlist.
*
* Inductance: two uncoupled halves of 0.6 nH, tp-ct and ct-tn, so 1.2 nH series
* (differential).  With the pi capacitances below the differential inductance seen
* from tp to tn (ct grounded) at 3.2 GHz is 1.209 nH (+0.7 %).
* Loss: a series resistor in each half, R(T) = R0*(1 + tc1*(T-27) + tc2*(T-27)^2),
* tnom 27 C.  Q = omega*L_eff/R_eff of the differential impedance at 3.2 GHz with
* the 30 fF pi capacitances included (hand-solved, numerically):
*   Q 11 at 27 C  -> R0  = 1.0887 ohm per half (2.177 ohm differential)
*   Q 12 at -40 C -> R   = 0.9979 ohm (R/R0 = 0.91667)
*   Q 10 at 85 C  -> R   = 1.1975 ohm (R/R0 = 1.10000)
*   two equations in (tc1, tc2): tc1 = 1.50106e-3 /K, tc2 = 3.84200e-6 /K^2.
* Substrate: 30 fF from each end (tp, tn) to vss, the pi model's shunt arms; the
* centre tap is an AC ground, so its own capacitance does not load the tank.
* The coil stays outside every drawn cell (signoff-notes); vss is the global ground 0.
.subckt coil tp tn ct
Lp tp mp 0.6n
Rp mp ct 1.08866 tc1=1.50106e-3 tc2=3.84200e-6
Ln tn mn 0.6n
Rn mn ct 1.08866 tc1=1.50106e-3 tc2=3.84200e-6
Csp tp 0 30f
Csn tn 0 30f
.ends coil
