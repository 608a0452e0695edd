# Behavioural stand-ins of the apasilo leaf cells

These files are **documented behavioural views, not the product**. Each one is a
`.subckt` with exactly the ports of its leaf cell, in the same order as the top
netlist (`top/apasilo.spice`) wires them. They are here so that the loop can be
closed, and each block swapped in one at a time, before the transistor cells exist:
`APASILO_STANDIN=cell1,cell2` (or `all`) makes `benches/spice.py` take
`stand_in/<cell>.spice` instead of `cells/<cell>.spice`. No figure of the product
(signoff) may come from a stand-in.

They use behavioural sources (B), ideal R/L/C, voltage-controlled switches, lossless
lines (T, used as ideal delays) and, in `div16` only, ngspice's digital (XSPICE)
models with every delay set. No kit device appears in any of them. All
digital-style inputs are read at half of `v(vdd,vss)`, and outputs swing from vss to
`v(vdd,vss)`, so they follow the corner's supply.

Common conventions:
- Enables are sliced softly: `ge = 0.5*(1+tanh((v(en)-vdd/2)/50 mV))`.
- Every `ibias` pin is terminated in 10 kOhm to vss (0.5 V at 50 uA), standing for
  the block's diode-connected NMOS. Where the block's strength follows its bias
  (osc_core, inj, sspd) it scales with the pin current over 50 uA, read through a
  0 V source; so with `en_bias` low the oscillator, injector and pump stop.
- Delays are lossless lines (`Z0 = 1k`, matched) driven by a behavioural source.
  They carry `REL=100 ABS=100`: with ngspice's default breakpoint control, cascaded
  lines multiplied breakpoints until the time step collapsed (a 5 ns run of the tank
  with `dly` took over 2 min instead of 0.4 s; see "Failures met" below).

## Cells

| cell | models | equations / parameters |
|---|---|---|
| osc_core | cross-coupled pair as a limited negative conductance | tp drained by `Itail/2*(1 - tanh(v(tp,tn)/vx))`, tn by `Itail/2*(1 + tanh(...))`; `Itail = itail_ratio*I(ibias) = 80*50 uA = 4 mA`, gated by en; `vx = 0.28 V`. Small-signal `-Itail/(2 vx) = -7.1 mS` against `1/Rp = 3.8 mS` (start-up margin 1.9); describing function gives 0.60 V peak differential at Rp = 265 Ohm. The tail current is drawn from the tank (through the coil from vdd). No device capacitance. |
| bank | fixed MIM plus 5 binary switched caps | `Cfix = cfix` between tp and tn; bit k: `2*cu*2^k` from tp and from tn to a switch node, an ideal switch to vss (`ron 0.5 Ohm`, `roff 1 GOhm`, threshold 0.6 V) closed while the bit is high; so `C(b) = cfix + b*cu` differential. `cu = 18.46 fF`, `cfix = 1.7434 pF` (centred with models/coil.spice and the top netlist's 2 x 50 fF wire load). Code up = frequency down. Off switches are ideal (no Coff). |
| lbuf | limiting buffer | `s = 0.5*(1+tanh(v(tp,tn)/vl))`, `vl = 30 mV`, delayed `td = 20 ps`; `op = vdd*s`, `on = vdd*(1-s)` through 50 Ohm, times the enable. op in phase with tp. No tank load, no supply current. |
| dly | delay line, code 0 = bypass | `s = 0.5*(1+tanh(v(ip,in)/50 mV))`; delay `t0 + d*lsb`, `t0 = 20 ps`, `lsb = 12 ps`: a 20 ps line, then lines of 12, 24, 48, 96, 192 ps each taken or bypassed by d0..d4. Non-inverting. Delay does not follow bias, supply or temperature. |
| inj | inverting current-steering injector | `Iinj = kv*softplus(vctrl - 0.3 V)` (softplus width 10 mV: 0 below 0.3 V, slope kv above), `kv = 1.6 mA/V`, times `I(ibias)/50 uA` and the enable; `s = tanh(v(ip,in)/0.1 V)` delayed `tdi = 40 ps` (the injector's and mux's lag); tp drained by `Iinj/2*(1+s)`, tn by `Iinj/2*(1-s)`. Path at d = 0: lbuf 20 + dly 20 + inj 40 = 80 ps, theta = 180 - 92 = 88 deg at 3.2 GHz. Iinj(0.9 V) = 0.96 mA (0.24 Itail; the contract asks >= 0.3 Itail of the transistor cell, whose gain per mA will differ). |
| sspd | sample-and-hold detector and windowed gm pump | REF sliced at vdd/2 (30 mV). For `tsp = 20 ps` after REF rises a 10 mS transconductor charges a 20 fF hold cap to v(tp,tn) (tau 2 ps); held otherwise (no droop, no tank load, no kick, no dummy). For `tw = 625 ps` (2 carrier periods) from REF + `tw0 = 25 ps`: `Iout = gm*(1+g)/2*Vheld` INTO out, `gm = 0.2 mS * I(ibias)/50 uA`, `g = 2*g1 + g0` (0.5x, 1x at g = 1, 1.5x, 2x), gated by en; ideal current source (high impedance) that limits within ~0.1 V of the rails. With Kvco > 0 the loop locks with the REF edge on a FALLING zero crossing of v(tp,tn). ck2 is not used (1 fF): the window is timed from REF by ideal lines, not by counting ck2. |
| lpf | loop filter with preset | `R1 = 8 kOhm` and `C1 = 50 pF` in series vctrl to vss (node n1), `C2 = 2 pF` vctrl to vss (ideal parts). While pre is high, vctrl and n1 are each pulled through `rpre = 100 Ohm` to `v(vdd,vss)*f/64`, `f = 32 f5 + ... + f0`. |
| div2 | divide by 2 on ck's rising edge | one master-slave D flop with d = qb, built of two behavioural latches (1 pF nodes charged by 0.1 S towards their input while transparent, tau 10 ps; inputs sliced at half swing); ck to q ~10 ps; q, qb rail level through 50 Ohm; en low resets (q low). Analog, so edge times are interpolated by the solver. |
| div16 | /16 ripple counter and capture register | XSPICE: bridges 1 ps, flops clock-to-q 20 ps, gates 1..5 ps, output edges 10 ps. Counter bits toggle on the previous bit's fall (count up on ck's rises). REF's fall is synchronised by two flops on ck, a third makes a one-ck-period pulse, and the capture flops take the count on ck's fall inside it: cnt changes ~2.5 ck periods (1.6 ns) after REF falls. Inputs are normalised to v(vdd,vss) against node 0 (vss must be the deck's ground). Digital timing is resolved to the analog time step; cnt is read once a REF period, so this does not matter. The file also sets `.option xtrtol=7` (see Failures met). |
| cgm_bias | four bias currents | `I = 50 uA * ge * tanh(max(v(vdd) - v(pin), 0)/0.15 V)` from vdd into each pin (the tanh stands for the PMOS mirror leaving saturation, so an open pin does not run away). No start-up, no gm = 1/R behaviour. |
| obuf | output buffer | `s = 0.5*(1+tanh(v(tp,tn)/30 mV))` delayed `td = 30 ps`; `clk_out = vdd*s*ge` through `rout = 20 Ohm` (2 ps into 100 fF). In phase with tp. The load's charge is not drawn from vdd, so the stand-in says nothing of power or duty. |

None of the stand-ins loads the tank except the bank (and the osc_core's tail
current); the transistor cells will (lbuf <= 5 fF a node, sspd a constant load,
osc_core its devices), and the bank's `cfix` is where the lead re-centres the band.

## Figures measured on the stand-ins (tt, vdd 1.2 V, models/coil.spice)

Tank runs in `build/work_standin/` (deck `tank.sp` driven by `sweep.sh`, results in
`sweep_final.txt`: coil, osc_core, bank, lbuf, dly, inj and the top netlist's tank wire
loads, 40 ns from a 0.1 V kick, frequency from 90 rising zero crossings after the 20th,
swing the peak of v(tp,tn) over 30..40 ns; cfix = 1.7434 pF as in the file):

| b | vctrl (V) | f (GHz) | peak v(tp,tn) (V) |
|---|---|---|---|
| 0 | 0.3 | 3.4236 | 0.734 |
| 1 | 0.3 | 3.4059 | 0.725 |
| 15 | 0.3 / 0.6 / 0.9 | 3.1842 / 3.2023 / 3.2195 | 0.611 / 0.636 / 0.662 |
| 16 | 0.3 / 0.9 | 3.1699 / 3.2059 | 0.599 / 0.645 |
| 30 | 0.3 | 2.9885 | 0.508 |
| 31 | 0.3 | 2.9766 | 0.502 |

Step 17.7 MHz (0.52 %) at b = 0, 14.3 MHz (0.45 %) mid-band, 11.8 MHz (0.40 %) at
b = 31. Injection gain at d = 0: 58.8 MHz/V (b = 15, vctrl 0.3..0.9). The swing falls
from 0.73 to 0.50 V across the band because the coil's loss is a series resistor (Rp
grows as f^2); with an ideal 1.2 nH coil and 265 Ohm it was 0.60 V at b = 16.

Unit checks (deck `units.sp`, ideal 0.6 V peak 3.2 GHz tank drive, 1 ps steps):
lbuf 21.0 ps (tank zero crossing to op at vdd/2, 20 fF load); dly 20.5 ps at d = 0,
32.5 ps at d = 1, 392 ps at d = 31; obuf 32.1 ps into 120 fF; div2 ck to q 7.9 ps;
sspd charge per REF period 63.6 fC at Vheld = 0.509 V, g = 1 (= 0.2 mS x 0.509 V x
625 ps), 127 fC at g = 3, 0 with en low; lpf preset 0.600 V at f = 32, held after pre
falls; cgm_bias 49.99 uA into 10 kOhm each.

## Closed loop on all eleven stand-ins (tt)

Script `build/work_standin/loop_standin.py` (run folder `build/work_standin/tt/`,
header and cells made by `benches/spice.py` with `APASILO_STANDIN=all`, models/coil.spice,
top/apasilo.spice with `b=15 d=0 f=32 g=1 pump=1`, REF 100 MHz 0..vdd with 50 ps edges,
100 fF on clk_out, a 1 mA x 100 ps kick across the tank, `.tran 6p 2u`, trap).
Lock value of vctrl from pump-off runs (po_a, po_b, made before the xtrtol fix:
f = 3.19450 GHz at 0.45 V, 3.20071 GHz at 0.55 V over 60..120 ns): 0.539 V.

| run | xtrtol | vctrl(0) | f over last 200 ns | falling zero crossing - REF rise (last 200 ns) | within 10 ps / 1 ps of final | vctrl end | wall time |
|---|---|---|---|---|---|---|---|
| lock_a | 1 (ngspice default) | 0.539 V | 3.199997 GHz | 18.79 ps (18.50..19.13) | 205 ns / 1055 ns | 0.5375 V | 718 s |
| lock_b | 1 | 0.559 V | 3.199997 GHz | 18.55 ps (18.28..18.76) | 465 ns / 1225 ns | 0.5383 V | 727 s |
| lock_c | 7 (div16.spice now) | 0.539 V | 3.200001 GHz | 16.83 ps (16.65..16.94) | 175 ns / 695 ns | 0.5625 V | 287 s |
| lock_d | 7 | 0.559 V | 3.200003 GHz | 16.89 ps (16.69..17.17) | 115 ns / 945 ns | 0.5624 V | 281 s |

All four lock: over the last 200 ns the tank's falling zero crossings drift by at most
0.22 ps against an ideal 3.2 GHz grid (rms 0.08..0.18 ps about the mean). The static
offset of 17..19 ps is the sampler's aperture: the hold follows the tank until 20 ps
after the REF edge, so the loop puts the zero crossing there. The phase error is
caught in ~100..200 ns (crossover ~3.6 MHz by hand: gm*A*(625 ps*100 MHz)*R*Kvco/2pi,
not measured) and then settles with the filter zero's
time constant (R C1 = 400 ns). Wall times are for two runs at once on a shared machine.

The lock value of vctrl moved by 24 mV (1.5 MHz) between xtrtol 1 and 7: the
trapezoidal rule reads a 3.2 GHz tank low by about (w h)^2/12 for a step h. Tank deck
at b = 15, vctrl 0.6: 3.20233 GHz at tmax 6 ps, 3.20568 at 2 ps, 3.20613 at 1 ps; so
the 50-steps-a-cycle rule reads frequencies ~0.12 % (3.8 MHz) low, and how low depends
on the step the tolerances allow. The table of figures above is at tmax 6 ps.

## Failures met

- Cascaded lossless lines (dly: six in series, muxed) collapsed the time step: a 5 ns
  tank run did not finish in 2 min (a first 40 ns run took 9 min 40 s and the
  oscillation never showed). Cause: ngspice's breakpoint control of the T element
  (REL/ABS default 1) sets a breakpoint at every slope change of each line's input,
  delayed by each line, and the chain multiplies them. Fix: `REL=100 ABS=100` on
  every line; the same run then took 0.36 s.
- A first div16 built of 22 behavioural latches cost 7 s per 60 ns alone (B-source
  evaluation). Fix: div16 in XSPICE digital (2 s per 60 ns with div2), div2 kept
  analog (its q edges drive ck2).
- The XSPICE div16 then doubled the loop's time points (40 ns: 17.2 k accepted and
  6.9 k rejected points, 9 s, against 8.0 k / 1.3 k without any XSPICE device); even a
  lone adc_bridge on a static node did it. Cause: with event-driven devices present
  ngspice uses `xtrtol` (default 1) instead of `trtol` (7) as the truncation-error
  tolerance. Fix: `.option xtrtol=7` in div16.spice (global, outside the subckt):
  8.0 k / 1.3 k points, 3.4 s.
