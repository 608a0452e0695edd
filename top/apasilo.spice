* ==============================================================================
* apasilo.spice       top netlist: leaf cells, coil and wire loads
* ==============================================================================
* Hand-written. The benches include the leaf cells and the coil model ahead of it.

* tank and every block on it or on the injection path
.subckt apasilo_core ref ck2 clk_out vctrl vdd vss
+ b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 g1 g0 en_bias en_osc en_inj en_div en_pump en_out
* tank: coil (pi model, centre tap at vdd), core, bank
Xcoil tp tn vdd coil
Xosc tp tn ibias_osc en_osc vss osc_core
Xbank tp tn b4 b3 b2 b1 b0 vss bank
* injection path: limiting buffer, delay line, injector (bypass at d = 0)
Xlbuf tp tn bp bn cp cn en_inj vdd vss lbuf
Xdly cp cn dp dn d4 d3 d2 d1 d0 ibias_dly en_inj vdd vss dly
Xinj tp tn bp bn dp dn d4 d3 d2 d1 d0 vctrl ibias_inj en_inj vdd vss inj
* phase detector and pump (into vctrl)
Xsspd tp tn ref ck2 vctrl g1 g0 ibias_sspd en_pump vdd vss sspd
* helper divider's first stage, on the CMOS copy
Xdiv2 cp ck2 ck2b en_div vdd vss div2
* bias and output buffer
Xbias ibias_osc ibias_dly ibias_inj ibias_sspd en_bias vdd vss cgm_bias
Xobuf tp tn clk_out en_out vdd vss obuf
* wire loads, estimated for the blocks not drawn: tank nodes 50 fF, fast clocks 20 fF,
* other nets 10 fF. The drawn sspd brings its own wiring, so ref and ibias_sspd have none.
Cw_tp tp vss 50f
Cw_tn tn vss 50f
Cw_bp bp vss 20f
Cw_bn bn vss 20f
Cw_cp cp vss 20f
Cw_cn cn vss 20f
Cw_dp dp vss 20f
Cw_dn dn vss 20f
Cw_ck2 ck2 vss 20f
Cw_ck2b ck2b vss 20f
Cw_clk clk_out vss 20f
Cw_vctrl vctrl vss 10f
Cw_io ibias_osc vss 10f
Cw_id ibias_dly vss 10f
Cw_ii ibias_inj vss 10f
.ends apasilo_core

* the macro: the core with the loop filter and the counter
.subckt apasilo_pins ref clk_out vctrl vdd vss
+ b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 f5 f4 f3 f2 f1 f0 g1 g0 pre en_bias en_osc en_inj en_div en_pump en_out
+ cnt3 cnt2 cnt1 cnt0
Xcore ref ck2 clk_out vctrl vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 g1 g0
+ en_bias en_osc en_inj en_div en_pump en_out apasilo_core
* loop filter with its preset ladder
Xlpf vctrl pre f5 f4 f3 f2 f1 f0 vdd vss lpf
* helper divider: /16 with capture, on ck2
Xdiv16 ck2 ref cnt3 cnt2 cnt1 cnt0 en_div vdd vss div16
Cw_cnt3 cnt3 vss 10f
Cw_cnt2 cnt2 vss 10f
Cw_cnt1 cnt1 vss 10f
Cw_cnt0 cnt0 vss 10f
.ends apasilo_pins

* the macro with its codes and enables as parameters, for runs without the logic
.subckt apasilo ref clk_out vctrl vdd vss
+ b=16 d=0 f=32 g=1 pre=0 pump=1 en_bias=1 en_osc=1 en_inj=1 en_div=1 en_out=1
* code bits at rail level: bit k of n is floor(n/2^k) - 2*floor(n/2^(k+1))
Vb4 b4 vss {vdd*(floor(b/16)-2*floor(b/32))}
Vb3 b3 vss {vdd*(floor(b/8)-2*floor(b/16))}
Vb2 b2 vss {vdd*(floor(b/4)-2*floor(b/8))}
Vb1 b1 vss {vdd*(floor(b/2)-2*floor(b/4))}
Vb0 b0 vss {vdd*(floor(b/1)-2*floor(b/2))}
Vd4 d4 vss {vdd*(floor(d/16)-2*floor(d/32))}
Vd3 d3 vss {vdd*(floor(d/8)-2*floor(d/16))}
Vd2 d2 vss {vdd*(floor(d/4)-2*floor(d/8))}
Vd1 d1 vss {vdd*(floor(d/2)-2*floor(d/4))}
Vd0 d0 vss {vdd*(floor(d/1)-2*floor(d/2))}
Vf5 f5 vss {vdd*(floor(f/32)-2*floor(f/64))}
Vf4 f4 vss {vdd*(floor(f/16)-2*floor(f/32))}
Vf3 f3 vss {vdd*(floor(f/8)-2*floor(f/16))}
Vf2 f2 vss {vdd*(floor(f/4)-2*floor(f/8))}
Vf1 f1 vss {vdd*(floor(f/2)-2*floor(f/4))}
Vf0 f0 vss {vdd*(floor(f/1)-2*floor(f/2))}
Vg1 g1 vss {vdd*(floor(g/2)-2*floor(g/4))}
Vg0 g0 vss {vdd*(floor(g/1)-2*floor(g/2))}
Vpre pre vss {vdd*pre}
Ven_bias en_bias vss {vdd*en_bias}
Ven_osc en_osc vss {vdd*en_osc}
Ven_inj en_inj vss {vdd*en_inj}
Ven_div en_div vss {vdd*en_div}
Ven_pump en_pump vss {vdd*pump}
Ven_out en_out vss {vdd*en_out}
Xchip ref clk_out vctrl vdd vss b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 f5 f4 f3 f2 f1 f0 g1 g0 pre
+ en_bias en_osc en_inj en_div en_pump en_out cnt3 cnt2 cnt1 cnt0 apasilo_pins
.ends apasilo
