* cgm_bias stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Four 50 uA currents sourced from vdd into the pins, gated by en (tanh, 50 mV). Each
* falls off smoothly within ~0.15 V of vdd (tanh((vdd - vpin)/0.15 V)), standing for the
* PMOS mirror leaving saturation, so an open pin does not run away. The current is drawn
* from vdd (supply power real: 4 x 50 uA); the core's own branches are not modelled.
.subckt cgm_bias ibias_osc ibias_dly ibias_inj ibias_sspd en vdd vss ib=50u
Bge nge vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
B1 vdd ibias_osc I = ib*v(nge,vss)*tanh(max(v(vdd,ibias_osc),0)/0.15)
B2 vdd ibias_dly I = ib*v(nge,vss)*tanh(max(v(vdd,ibias_dly),0)/0.15)
B3 vdd ibias_inj I = ib*v(nge,vss)*tanh(max(v(vdd,ibias_inj),0)/0.15)
B4 vdd ibias_sspd I = ib*v(nge,vss)*tanh(max(v(vdd,ibias_sspd),0)/0.15)
.ends cgm_bias
