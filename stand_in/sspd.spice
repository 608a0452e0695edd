* sspd stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Sub-sampling detector and pump. r = REF sliced at vdd/2 (tanh, 30 mV). Sample: for the
* first tsp = 20 ps after REF rises, a 10 mS transconductor charges a 20 fF hold cap
* to v(tp,tn) (tau 2 ps), then holds it (no droop, no tank load, no kick). Pump: for a
* window of 625 ps (2 carrier periods) from REF + 25 ps, a current
* Iout = gm*(1+g)/2*Vheld, gm = 0.2 mS x (ibias pin current / 50 uA), flows INTO out
* (g = 2*g1+g0: 0.5x, 1x (g = 1, nominal), 1.5x, 2x); en gates it; out is an ideal current
* (high impedance) and limits softly within 0.1 V of the rails. Locked, the REF edge
* sits at a FALLING zero crossing of v(tp,tn) (Kvco > 0). ck2 is not used (a 1 fF load):
* the window is timed from REF by ideal lines instead of counting ck2 periods.
.subckt sspd tp tn ref ck2 out g1 g0 ibias en vdd vss gm=0.2m tsp=20p tw0=25p tw=625p
Vib ibias nib 0
Rib nib vss 10k
Cck2 ck2 vss 1f
Br nr vss V = 0.5*(1+tanh((v(ref,vss)-0.5*v(vdd,vss))/0.03))
T1 nr vss nrs vss Z0=1k TD={tsp} REL=100 ABS=100
Rt1 nrs vss 1k
T2 nr vss nrw0 vss Z0=1k TD={tw0} REL=100 ABS=100
Rt2 nrw0 vss 1k
T3 nr vss nrw1 vss Z0=1k TD={tw0+tw} REL=100 ABS=100
Rt3 nrw1 vss 1k
* sample pulse and hold
Bsh vss nh I = 10m*(v(tp,tn)-v(nh,vss))*v(nr,vss)*(1-v(nrs,vss))
Ch nh vss 20f
Rh nh vss 1e12
* pump
Bge nge vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bg ngs vss V = 0.5*(1 + 2*(v(g1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(g0,vss) > 0.5*v(vdd,vss) ? 1 : 0))
Bx nx vss V = v(nge,vss)*v(ngs,vss)*max(i(Vib),0)/50u*gm*v(nh,vss)*v(nrw0,vss)*(1-v(nrw1,vss))
Bp vss out I = v(nx,vss) > 0 ? v(nx,vss)*tanh(max(v(vdd,out),0)/0.1) : v(nx,vss)*tanh(max(v(out,vss),0)/0.1)
.ends sspd
