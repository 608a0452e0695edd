* lbuf stand-in (behavioural view, NOT the product; see stand_in/README.md)
* op/on = rail-to-rail limited copies of v(tp,tn): s = 0.5*(1+tanh(v(tp,tn)/vl)),
* vl = 30 mV (10-90 % edge ~10 ps on a 0.6 V, 3.2 GHz tank), delayed td = 20 ps by an
* ideal matched line, then op = vss + v(vdd,vss)*s, on = vss + v(vdd,vss)*(1-s), each
* through 50 ohm. op is in phase with tp. en low: both outputs at vss. No tank load.
.subckt lbuf tp tn op on en vdd vss td=20p vl=0.03
Bs ns vss V = 0.5*(1+tanh(v(tp,tn)/vl))
T1 ns vss nsd vss Z0=1k TD={td} REL=100 ABS=100
Rt nsd vss 1k
Bge nge vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bop nop vss V = v(nge,vss)*v(vdd,vss)*v(nsd,vss)
Bon non vss V = v(nge,vss)*v(vdd,vss)*(1-v(nsd,vss))
Rop nop op 50
Ron non on 50
.ends lbuf
