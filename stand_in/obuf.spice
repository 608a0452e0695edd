* obuf stand-in (behavioural view, NOT the product; see stand_in/README.md)
* clk_out = rail-to-rail copy of v(tp,tn): s = 0.5*(1+tanh(v(tp,tn)/30 mV)) delayed
* td = 30 ps by an ideal matched line, then vss + v(vdd,vss)*s through rout = 20 ohm
* (2 ps into the 100 fF load). In phase with tp. en low: clk_out at vss. No tank load;
* the load's charge is not drawn from vdd (power comes from the transistor cell).
.subckt obuf tp tn clk_out en vdd vss td=30p vl=0.03 rout=20
Bs ns vss V = 0.5*(1+tanh(v(tp,tn)/vl))
T1 ns vss nsd vss Z0=1k TD={td} REL=100 ABS=100
Rt nsd vss 1k
Bge nge vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bo no vss V = v(nge,vss)*v(vdd,vss)*v(nsd,vss)
Ro no clk_out {rout}
.ends obuf
