* osc_core stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Cross-coupled pair as a limited negative conductance: the device on tp drains
* Itail/2*(1 - tanh(v(tp,tn)/vx)), the one on tn Itail/2*(1 + tanh(v(tp,tn)/vx)), so the
* differential current into the tank is +Itail/2*tanh(v(tp,tn)/vx) (small-signal
* -Itail/(2*vx) = -7.1 mS against 1/Rp = 3.8 mS: start-up margin 1.9).
* Itail = 80 x the ibias pin current (4 mA at 50 uA); en gates it.
* vx = 0.28 V puts the swing at ~0.60 V peak differential with Rp = 265 ohm (describing
* function of the tanh); with models/coil.spice (series loss) 0.73 V at b = 0, 0.61 V at
* b = 15, 0.50 V at b = 31. The tail current is drawn from the tank nodes (supply power real).
.subckt osc_core tp tn ibias en vss itail_ratio=80 vx=0.28
* ibias termination: 10 k stands for the diode-connected NMOS (0.5 V at 50 uA)
Vib ibias nib 0
Rib nib vss 10k
Bge nge vss V = 0.5*(1+tanh((v(en,vss)-0.6)/0.05))
Btp tp vss I = v(nge,vss)*itail_ratio*max(i(Vib),0)/2*(1 - tanh(v(tp,tn)/vx))
Btn tn vss I = v(nge,vss)*itail_ratio*max(i(Vib),0)/2*(1 + tanh(v(tp,tn)/vx))
Rge nge vss 1Meg
.ends osc_core
