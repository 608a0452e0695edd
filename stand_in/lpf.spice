* lpf stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Loop filter: R 8 k + C1 50 pF in series from vctrl to vss, C2 2 pF from vctrl to vss
* (ideal parts, no kit devices). Preset: while pre is high, vctrl and the R-C1 node are
* each tied through rpre = 100 ohm to the ladder level v(vdd,vss)*f/64, f = 32*f5+...+f0
* (tau on C1 5 ns). pre low: the preset switches are open (ideal, no leakage).
.subckt lpf vctrl pre f5 f4 f3 f2 f1 f0 vdd vss r=8k c1=50p c2=2p rpre=100
R1 vctrl n1 {r}
C1 n1 vss {c1}
C2 vctrl vss {c2}
Bcode ncode vss V = 32*(v(f5,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 16*(v(f4,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 8*(v(f3,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 4*(v(f2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 2*(v(f1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(f0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bgp ngp vss V = 0.5*(1+tanh((v(pre,vss)-0.5*v(vdd,vss))/0.05))
Bpv vss vctrl I = v(ngp,vss)*(v(vdd,vss)*v(ncode,vss)/64 - v(vctrl,vss))/rpre
Bp1 vss n1 I = v(ngp,vss)*(v(vdd,vss)*v(ncode,vss)/64 - v(n1,vss))/rpre
.ends lpf
