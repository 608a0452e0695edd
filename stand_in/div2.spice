* div2 stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Divide by 2 on ck's rising edge: a master-slave D flip-flop (div2_sti_dff) with d = qb.
* Inside, signals are normalised to 0..1 V above vss; each latch is a 1 pF node charged by
* a 0.1 S behavioural transconductor towards its input while transparent (tau 10 ps) and
* holding otherwise; inputs are sliced at half swing (tanh, 5 % of the swing). ck to q
* ~15 ps. q = vss + v(vdd,vss)*slice(state), qb its complement, each through 50 ohm.
* en low: the flop is reset (q low, qb high). No ngspice digital (XSPICE) models: the edges
* are analog, so their times are interpolated by the solver, not quantised to events.
.subckt div2_sti_dff d c q qb rst vss
Bm vss m I = 0.1*(1-0.5*(1+tanh((v(c,vss)-0.5)/0.05)))*(0.5*(1+tanh((v(d,vss)-0.5)/0.05)) - v(m,vss))
Bs vss s I = 0.1*(1-v(rst,vss))*0.5*(1+tanh((v(c,vss)-0.5)/0.05))*(0.5*(1+tanh((v(m,vss)-0.5)/0.05)) - v(s,vss)) - 0.1*v(rst,vss)*v(s,vss)
Cm m vss 1p
Cs s vss 1p
Rm m vss 1G
Rs s vss 1G
Bq q vss V = v(s,vss)
Bqb qb vss V = 1 - v(s,vss)
.ends div2_sti_dff

.subckt div2 ck q qb en vdd vss
Bck nck vss V = v(ck,vss)/max(v(vdd,vss),0.1)
Brst nrst vss V = 1 - 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
X1 nqb nck nq nqb nrst vss div2_sti_dff
Bq oq vss V = v(vdd,vss)*0.5*(1+tanh((v(nq,vss)-0.5)/0.05))
Bqb oqb vss V = v(vdd,vss)*(1-0.5*(1+tanh((v(nq,vss)-0.5)/0.05)))
Rq oq q 50
Rqb oqb qb 50
.ends div2
