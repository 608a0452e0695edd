* dly stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Delay from ip/in to op/on: t0 = 20 ps (code 0, the bypass tap) plus d*lsb, lsb = 12 ps:
* a limiter s = 0.5*(1+tanh(v(ip,in)/50 mV)), a 20 ps ideal line, then five ideal lines of
* 12, 24, 48, 96, 192 ps, each taken or bypassed by its code bit (d4..d0, MSB first).
* op in phase with ip (non-inverting). en low: both outputs at vss. The delay does not
* follow ibias (terminated in 10 k, standing for the diode-connected NMOS).
.subckt dly ip in op on d4 d3 d2 d1 d0 ibias en vdd vss t0=20p lsb=12p
Rib ibias vss 10k
Bs ns vss V = 0.5*(1+tanh(v(ip,in)/0.05))
T0 ns vss a0 vss Z0=1k TD={t0} REL=100 ABS=100
Rt0 a0 vss 1k
T1 a0 vss a0d vss Z0=1k TD={1*lsb} REL=100 ABS=100
Rt1 a0d vss 1k
Bm0 a1 vss V = v(d0,vss) > 0.5*v(vdd,vss) ? v(a0d,vss) : v(a0,vss)
T2 a1 vss a1d vss Z0=1k TD={2*lsb} REL=100 ABS=100
Rt2 a1d vss 1k
Bm1 a2 vss V = v(d1,vss) > 0.5*v(vdd,vss) ? v(a1d,vss) : v(a1,vss)
T3 a2 vss a2d vss Z0=1k TD={4*lsb} REL=100 ABS=100
Rt3 a2d vss 1k
Bm2 a3 vss V = v(d2,vss) > 0.5*v(vdd,vss) ? v(a2d,vss) : v(a2,vss)
T4 a3 vss a3d vss Z0=1k TD={8*lsb} REL=100 ABS=100
Rt4 a3d vss 1k
Bm3 a4 vss V = v(d3,vss) > 0.5*v(vdd,vss) ? v(a3d,vss) : v(a3,vss)
T5 a4 vss a4d vss Z0=1k TD={16*lsb} REL=100 ABS=100
Rt5 a4d vss 1k
Bm4 a5 vss V = v(d4,vss) > 0.5*v(vdd,vss) ? v(a4d,vss) : v(a4,vss)
Bge nge vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bop nop vss V = v(nge,vss)*v(vdd,vss)*v(a5,vss)
Bon non vss V = v(nge,vss)*v(vdd,vss)*(1-v(a5,vss))
Rop nop op 50
Ron non on 50
.ends dly
