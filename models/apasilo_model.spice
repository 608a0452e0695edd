* ==============================================================================
* apasilo_model.spice behavioural loop: oscillator, detector, filter, counter
* ==============================================================================
* The corner's fit (.param and .func lines from benches/loop.py) and the compiled
* osc_phase must be loaded before this file.

* ------------------------------------------------------------------------------
* Block start from its enable
* ------------------------------------------------------------------------------
* first order, tau the measured 1 % settling over ln(100)
.subckt start_model en env tau=1n
Rs en env 1k
Cs env 0 {tau / 1k}
.ends start_model

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
* f = fc + kf*(fbank(b) + fdrift + einj*gmul*gain*shape)
* Tables are in MHz or per unit, and codes are voltages. fdrift (MHz) and gmul
* move the bank and the gain with temperature. Code d = 0 has its own gain by
* bank code. The line's codes share one gain table, measured at the calibration
* band and scaled across the bank by fscale. fcor0 and fcord (MHz) put every
* code that BAND (d = 0) and REBAND (d > 0) read at the preset level on the
* transistors' reading there. ngspice fails on two pwl tables in one expression,
* so each table has its own source.
.subckt osc_model bcode dcode vctrl einj fdrift gmul phase tp tn
Bf0 f0 0 V = fbank(V(bcode))
Bg0 g0 0 V = fgain0(V(bcode))
Bu0 u0 0 V = fshape0(V(vctrl))
Bgd gd 0 V = fgaind(V(dcode))
Bsd sd 0 V = fscale(V(bcode))
Bud ud 0 V = fshaped(V(vctrl))
Bc0 c0 0 V = fcor0(V(bcode))
Bcd cd 0 V = fcord(V(bcode))
Bfreq freq 0 V = V(f0) + V(fdrift) + (V(dcode) < 0.5 ? V(c0) : V(cd)) + V(einj) * V(gmul)
+ * (V(dcode) < 0.5 ? V(g0) * V(u0) : V(gd) * V(sd) * V(ud))
Nosc freq phase tp tn osc_fit
.model osc_fit osc_phase fc={fc} kf={kf} amp={amp} vcm={vcm}
.ends osc_model

* ------------------------------------------------------------------------------
* Sub-sampling detector and pump
* ------------------------------------------------------------------------------
* held = det_amp*sin(2*pi*fc*delta + det_phase) + det_offset
* delta is the REF edge's delay after the tank's falling zero crossing. The
* carrier's phase at the edge is phase + refph (REF's own phase in carrier
* cycles), whose falling crossing is at half a cycle. trk and win are the
* REF-timed track and pump pulses, and logic levels are 0 and 1 V.
.subckt sspd_model phase refph trk win eosc epump gcode vctrl
Bx x 0 V = V(eosc) * det_amp * sin(2 * pi * (V(phase) + V(refph) - 0.5) + det_phase)
+ + det_offset

* track and hold
* x moves at the loop's rate, not the carrier's, so a 50 ps tracking constant
* over the track pulse holds it exactly.
Bt 0 hold I = 0.02 * V(trk) * (V(x) - V(hold))
Ch hold 0 1p

* charge a REF cycle (fC), spread evenly over the window
Bq q 0 V = fpump(V(hold))
Bg gain 0 V = fgpump(V(gcode))
Bp 0 vctrl I = 1e-15 * V(epump) * V(win) * V(q) * V(gain) / window
.ends sspd_model

* ------------------------------------------------------------------------------
* Loop filter with preset
* ------------------------------------------------------------------------------
.subckt lpf_model vctrl pre fcode
Rf vctrl c1n {r_f}
C1 c1n 0 {c1_f}
C2 vctrl 0 {c2_f}

* preset, ladder level onto vctrl and C1
Bl level 0 V = flevel(V(fcode))
Bpv 0 vctrl I = V(pre) * (V(level) - V(vctrl)) / r_pre_v
Bpc 0 c1n I = V(pre) * (V(level) - V(c1n)) / r_pre_c
.ends lpf_model

* ------------------------------------------------------------------------------
* Helper divider: /2, /16 and the captured count
* ------------------------------------------------------------------------------
* The count is captured at the end of each pump window, away from the logic's
* read at the REF edge. Only its advance from cycle to cycle carries the
* frequency. ck2 has run half of the carrier's cycles.
.subckt div_model phase refph cap ediv c3 c2 c1 c0
Bt 0 held I = 0.02 * V(cap) * V(ediv) * (V(phase) + V(refph) - V(held))
Ch held 0 1p
Bn n 0 V = floor(V(held) / 2)
Bc3 c3 0 V = floor(V(n) / 8) - 2 * floor(V(n) / 16)
Bc2 c2 0 V = floor(V(n) / 4) - 2 * floor(V(n) / 8)
Bc1 c1 0 V = floor(V(n) / 2) - 2 * floor(V(n) / 4)
Bc0 c0 0 V = V(n) - 2 * floor(V(n) / 2)
.ends div_model
