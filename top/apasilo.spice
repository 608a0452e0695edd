* apasilo top netlist, hand-written: the leaf cells, the coil model and the wire loads
* of the architecture's plan (tank nodes 50 fF each, fast clocks 20 fF, other nets 10 fF).
* The leaf cells' netlists and the coil model are included by the bench before this file.
*
* Three levels:
*   apasilo_core  every block on the tank, the injection path and the outputs: coil,
*                 osc_core, bank, lbuf, dly, inj, sspd, div2, cgm_bias, obuf.  The bank
*                 and injection benches run it with vctrl forced and codes on pins; the
*                 filter and the counter, which load neither the tank nor the injection
*                 path, are left to the level above.
*   apasilo_pins  the chip with its digital pins (codes and enables, rail level):
*                 apasilo_core, the filter (lpf) and the counter (div16).  The logic will
*                 drive these pins.
*   apasilo       the same with the codes as parameters (the logic comes in a later
*                 issue); it adds only the rail-level sources of the code bits:
*   b  bank code 0..31          d  delay code 0..31 (0 = bypass)
*   f  filter preset code 0..63 g  pump gain 0..3
*   pre  1 = vctrl held at the ladder level of f
*   en_* block enables (1 = on); pump = 1 turns the sampler's pump on (TRACK).
* Ports: ref (100 MHz reference), clk_out (to the ADC sampler), vctrl (the filter node,
* brought out so that benches can force it with the pump off), vdd, vss.

.subckt apasilo_core ref ck2 clk_out vctrl vdd vss
+ b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 g1 g0 en_bias en_osc en_inj en_div en_pump en_out
* tank: coil (pi model, centre tap at vdd), core, bank
Xcoil tp tn vdd coil
Xosc tp tn ibias_osc en_osc vss osc_core
Xbank tp tn b4 b3 b2 b1 b0 vss bank
* injection path: limiting buffer, delay line, inverting injector
Xlbuf tp tn lp ln en_inj vdd vss lbuf
Xdly lp ln dp dn d4 d3 d2 d1 d0 ibias_dly en_inj vdd vss dly
Xinj tp tn dp dn vctrl ibias_inj en_inj vdd vss inj
* phase detector and pump (into vctrl)
Xsspd tp tn ref ck2 vctrl g1 g0 ibias_sspd en_pump vdd vss sspd
* helper divider's first stage, clocked by lbuf
Xdiv2 lp ck2 ck2b en_div vdd vss div2
* bias and output buffer
Xbias ibias_osc ibias_dly ibias_inj ibias_sspd en_bias vdd vss cgm_bias
Xobuf tp tn clk_out en_out vdd vss obuf
* wire loads (estimated, until the blocks are drawn)
Cw_tp tp vss 50f
Cw_tn tn vss 50f
Cw_lp lp vss 20f
Cw_ln ln vss 20f
Cw_dp dp vss 20f
Cw_dn dn vss 20f
Cw_ck2 ck2 vss 20f
Cw_ck2b ck2b vss 20f
Cw_clk clk_out vss 20f
Cw_vctrl vctrl vss 10f
Cw_ref ref vss 10f
Cw_io ibias_osc vss 10f
Cw_id ibias_dly vss 10f
Cw_ii ibias_inj vss 10f
Cw_is ibias_sspd vss 10f
.ends apasilo_core

.subckt apasilo_pins ref clk_out vctrl vdd vss
+ b4 b3 b2 b1 b0 d4 d3 d2 d1 d0 f5 f4 f3 f2 f1 f0 g1 g0 pre en_bias en_osc en_inj en_div en_pump en_out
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
+ en_bias en_osc en_inj en_div en_pump en_out apasilo_pins
.ends apasilo
