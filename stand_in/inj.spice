* inj stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Inverting current-steering injector: Iinj(vctrl) = kv*softplus(vctrl - 0.3 V) (0 below
* 0.3 V, linear kv above it), times (ibias pin current / 50 uA), gated by en; steered by
* s = tanh(v(ip,in)/0.1 V) delayed by tdi = 40 ps (the injector's own lag plus the mux):
* tp is drained by Iinj/2*(1+s) (the device driven by ip drains tp), tn by Iinj/2*(1-s).
* tdi makes the d = 0 path lbuf 20 + dly 20 + inj 40 = 80 ps, theta = 180 - 92 = 88 deg
* at 3.2 GHz, as the architecture plans. kv = 1.6 mA/V gives +58.8 MHz/V (b = 15, 0.3..0.9 V,
* models/coil.spice; Adler: df = f0*w0*L*(2/pi)*Iinj*sin(theta)/(2A)); Iinj(0.9 V) 0.96 mA.
.subckt inj tp tn ip in vctrl ibias en vdd vss kv=1.6m tdi=40p
Vib ibias nib 0
Rib nib vss 10k
Bs ns vss V = tanh(v(ip,in)/0.1)
T1 ns vss nsd vss Z0=1k TD={tdi} REL=100 ABS=100
Rt nsd vss 1k
Bge nge vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bi ni vss V = v(nge,vss)*max(i(Vib),0)/50u*kv*0.01*ln(1+exp((v(vctrl,vss)-0.3)/0.01))
Btp tp vss I = v(ni,vss)/2*(1+v(nsd,vss))
Btn tn vss I = v(ni,vss)/2*(1-v(nsd,vss))
Cvc vctrl vss 1f
.ends inj
