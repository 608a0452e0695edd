* div16 stand-in (behavioural view, NOT the product; see stand_in/README.md)
* A /16 ripple counter on ck's rising edges (bit k toggles on bit k-1's fall, counting up)
* and a 4-bit capture register, in ngspice's digital (XSPICE) models with every delay set:
* REF's fall is synchronised to ck by two flops (s1, s2); a third (s3) makes
* p = s2 & !s3, one ck period long, and the capture flops take the count on ck's falling
* edge inside p (the count settled half a period before). cnt thus changes ~2.5 ck periods
* (1.6 ns at 1.6 GHz) after REF falls and then holds for one REF period.
* Delays: bridges in 1 ps, flops clock-to-q 20 ps, gates 5 ps, outputs 10 ps edges.
* Inputs are normalised to v(vdd,vss) and read at half swing (referred to node 0: vss must
* be the ground of the deck). Digital timing is resolved to the analog time step, which
* does not matter here: cnt is read once per REF period. en low: every flop reset.
* cnt3..cnt0 = vss + v(vdd,vss)*bit through 50 ohm. ck and ref carry 1 fF.
* ngspice tightens the transient error tolerance to trtol = 1 whenever a deck holds an
* XSPICE device (this one), which doubled the time points of the stand-in loop (17 k
* instead of 8 k per 40 ns). This line restores the analog default, 7, for such decks;
* it is a global option, so a deck that wants another value sets it after the includes.
.option xtrtol=7
.subckt div16 ck ref cnt3 cnt2 cnt1 cnt0 en vdd vss
Cck ck vss 1f
Cref ref vss 1f
Bck nck vss V = v(ck,vss)/max(v(vdd,vss),0.1)
Bref nref vss V = v(ref,vss)/max(v(vdd,vss),0.1)
Ben nen vss V = v(en,vss)/max(v(vdd,vss),0.1)
Aadc [nck nref nen] [dck dref den] d16_adc
.model d16_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Ainv1 den drst d16_inv
Ainv2 dref drefb d16_inv
Ainv3 dck dckb d16_inv
.model d16_inv d_inverter(rise_delay=1p fall_delay=1p)
* counter
A0 den dck NULL drst c0 c0b d16_tff
A1 den c0b NULL drst c1 c1b d16_tff
A2 den c1b NULL drst c2 c2b d16_tff
A3 den c2b NULL drst c3 c3b d16_tff
.model d16_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
* REF-fall synchroniser, capture pulse, capture on ck's fall inside the pulse
As1 drefb dck NULL drst s1 s1b d16_dff
As2 s1 dck NULL drst s2 s2b d16_dff
As3 s2 dck NULL drst s3 s3b d16_dff
Ag [s2 s3b dckb] gck d16_and
.model d16_and d_and(rise_delay=5p fall_delay=5p)
Ak0 c0 gck NULL drst k0 k0b d16_dff
Ak1 c1 gck NULL drst k1 k1b d16_dff
Ak2 c2 gck NULL drst k2 k2b d16_dff
Ak3 c3 gck NULL drst k3 k3b d16_dff
.model d16_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
Adac [k3 k2 k1 k0] [o3 o2 o1 o0] d16_dac
.model d16_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
Bo3 no3 vss V = v(vdd,vss)*v(o3)
Bo2 no2 vss V = v(vdd,vss)*v(o2)
Bo1 no1 vss V = v(vdd,vss)*v(o1)
Bo0 no0 vss V = v(vdd,vss)*v(o0)
Ro3 no3 cnt3 50
Ro2 no2 cnt2 50
Ro1 no1 cnt1 50
Ro0 no0 cnt0 50
.ends div16
