# apasilo datasheet

## 1. Description

apasilo is a 3.2 GHz sub-sampling phase-locked loop in IHP SG13G2 CMOS that clocks the
sampler of a high-speed ADC. It runs from 1.2 V ± 5 % over −40 to 85 °C, takes a
100 MHz reference (REF) and multiplies it by 32. The LC tank has no varactor. A 5-bit
MIM bank sets the band, and self-injection locking tunes within it. A delayed copy of
the tank voltage is injected back into the tank, and the injected current follows the
loop's control voltage (vctrl). A sub-sampling detector compares the carrier itself with
REF, so its noise is not multiplied by N² = 1024. A frequency-locked helper (÷2, then
÷16 with a capture once a REF cycle) lets the logic (CTRL) pick the band, calibrate the
injection phase, preset the filter and hand over to the detector.

The IP has two parts. The analog macro is the hand-written top netlist
`top/apasilo.spice` (subcircuit apasilo_pins), placed in a schematic through the xschem
symbol `top/apasilo.sym`. The logic is `rtl/ctrl.sv` (module ctrl), which is
synthesised separately and clocked by REF.

The block diagram shows the macro and the logic.

```
 REF 100 MHz ─► SSPD (AC-coupled sampler, antiphase dummy) ─► gm pump ─► LPF ──vctrl──► INJ ──► tank ◄── BANK b[4:0]
                 ▲                                       ▲ preset f[5:0]  ▲ bypass ▲ line │  ▲    coil (pi model, outside every cell)
                 │  window: ck2 periods                  │                │  pair  │ pair │  └── OSC core (NMOS pair, tail mirror, clamp)
                 └──────────── tank ─────────────────────┼──── LBUF (CML) ┘        │      │
                                                         │       └─ cp/cn ─► DLY ──┘d[4:0]├──► OBUF ──► CLK_OUT (100 fF)
   CTRL ◄── cnt[3:0] ◄── DIV16 + capture ◄── DIV2 ◄──────┼───────────┘                    │
    └─► b, d, f, g, pre, enables, lock                   CGM bias ──► osc, dly, inj, sspd
```

The injection phase θ is the phase by which the injected current's fundamental is ahead
of the tank voltage. A positive θ raises the frequency by Δf = f0·(Iinj/Iosc)·sinθ/(2Q). The injector is
wired inverting, so a path delay τ from the tank's zero crossing to the injected current
gives θ = 180° − 360°·τ/T, with T = 312.5 ps. At d = 0 the injector's bypass pair takes
the limiting buffer's CML copy, so the reset path is one CML stage, one driver and the
pair (about 65 ps at tt). At d = 1 to 31 its second pair takes the delay line's output.
The calibration measures the tuning gain at the delay codes and keeps the shortest path
whose gain is within its reading error of the best.

The macro contains the blocks listed below, each a leaf cell drawn as an xschem
schematic.

| block | function |
|---|---|
| coil | differential coil as a pi model (1.2 nH, Q 12 / 11 / 10 at −40 / 27 / 85 °C), centre tap at vdd, outside every cell |
| osc_core | NMOS cross-coupled pair with an NMOS tail mirror, its enable and a diode clamp across the tank |
| bank | 5-bit binary-weighted MIM bank with its switches (b4 to b0) |
| lbuf | limiting buffer, one CML stage with rppd loads, giving the bypass copy (bp, bn) and a rail-to-rail copy (cp, cn) for the line and the divider |
| dly | first-cut delay line, six inverters with binary-weighted switched MIM loads (d4 to d0) |
| inj | inverting differential current-steering injector with a bypass pair (d = 0) and a line pair (d = 1 to 31), whose tail current follows vctrl |
| sspd | REF pulse shaper, AC-coupled sampler with an antiphase dummy so that the tank load does not switch, and a gm pump whose window is one ck2 period and whose gain is set by g (drawn in Magic) |
| lpf | rppd and MIM filter (R1 8 kΩ, C1 4 × 12.4 pF, C2 2 pF) with a 6-bit preset ladder that drives vctrl and C1 while pre is high |
| div2 | TSPC ÷2 on the limiting buffer's copy, giving ck2 |
| div16 | ÷16 ripple counter on ck2 whose count is captured on a counting edge enabled by REF falling through two flops |
| cgm_bias | constant-gm reference with an rppd, feeding the core, the line, the injector and the detector |
| obuf | AC-coupled, self-biased CMOS inverter chain driving clk_out |

In the product the delay line is the first cut, which spans 52.51 ps at tt and 38.47 ps
at fast and does not toggle at slow (CI of 8040de1, section 5). The calibration
therefore keeps the bypass (d = 0) at tt and slow and d = 1 at fast. Section 7 lists
this and every other item that is not met.

## 2. Pins

### 2.1 The macro

The macro's pins are those of apasilo_pins, in the order of its .subckt line, which the
symbol follows. Every digital pin swings between vss and vdd. The table gives each pin's
direction, level and function.

| pin | direction | level | function |
|---|---|---|---|
| ref | input | CMOS, 100 MHz | reference, into the detector's pulse shaper and the counter's capture |
| clk_out | output | CMOS, 3.2 GHz | sampling clock to the ADC (100 fF), held low while en_out is low |
| vctrl | analog | 0 to vdd | control voltage on the loop filter, brought out for observation only |
| vdd | supply | 1.2 V ± 5 % | supply of every block |
| vss | supply | 0 V | ground |
| b4 to b0 | input | CMOS | bank code. The frequency falls as b rises. |
| d4 to d0 | input | CMOS | delay code. d = 0 selects the bypass, d = 1 to 31 the delay line's codes. |
| f5 to f0 | input | CMOS | preset level of the filter, 64 levels of the ladder |
| g1, g0 | input | CMOS | detector pump gain, in proportion to 1 + g |
| pre | input | CMOS | high: vctrl and C1 are held at the ladder's level. Low: the pump drives the filter. |
| en_bias | input | CMOS | enables the constant-gm bias |
| en_osc | input | CMOS | enables the oscillator core's tail |
| en_inj | input | CMOS | enables the limiting buffer, the delay line and the injector |
| en_div | input | CMOS | enables the ÷2 and ÷16 dividers |
| en_pump | input | CMOS | enables the detector and its pump |
| en_out | input | CMOS | enables the output buffer |
| cnt3 to cnt0 | output | CMOS | captured count of the ÷16 counter, once a REF cycle. It changes only near REF falling and is stable at REF rising. |

The filter's ladder stays powered whatever pre is, so vctrl can be preset in
standby.

### 2.2 The logic

The logic's ports are given below (`rtl/ctrl.sv`). Every output is a flop clocked by
ref_clk.

| port | width | direction | function |
|---|---|---|---|
| ref_clk | 1 | input | REF, the same clock that drives the macro's ref pin |
| rst_n | 1 | input | reset, active low, asserted at once and released on the second REF edge after rst_n rises |
| cnt | 4 | input | count from the macro's cnt3 to cnt0, sampled at REF rising |
| stby_req | 1 | input | standby request, asynchronous to REF (two flops) |
| addr | 4 | input | register address |
| wdata | 8 | input | register write data |
| we | 1 | input | write enable, sampled at REF rising |
| rdata | 8 | output | register read data, one REF cycle after addr |
| b | 5 | output | bank code, to b4 to b0 |
| d | 5 | output | delay code, to d4 to d0 |
| f | 6 | output | preset code, to f5 to f0 |
| g | 2 | output | pump gain, to g1 and g0 |
| pre | 1 | output | filter preset, to pre |
| en_bias, en_osc, en_inj, en_div, en_pump, en_out | 1 each | output | block enables, to the pins of the same names |
| lock | 1 | output | lock detected (section 4.5) |
| cal_fail | 1 | output | the calibration found no usable gain (section 4.3) |

The logic's outputs connect bit for bit to the macro's pins of the same names (b[4] to
b4 and so on), and cnt[3:0] comes from cnt3 to cnt0. Because cnt is launched near REF
falling and sampled at REF rising without a synchronizer, the path from the macro's cnt
pins to the logic's first flops must meet half a REF period (5 ns).

### 2.3 The symbol

The symbol `top/apasilo.sym` carries every pin of apasilo_pins. The analog pins (ref,
vctrl, clk_out) are on the left, the codes, enables and count on the right, vdd at the
top and vss at the bottom. It is found through xschem's library path (for example
`XSCHEM_USER_LIBRARY_PATH` set to the project's `top` folder, which the kit's xschemrc
appends). The kit's xschemrc also reads the variable `PDK`, which must name
ihp-sg13g2 or be unset. An instance netlists as a call of apasilo_pins, and the symbol
brings in the leaf cells' netlists (`cells/*.spice`), the coil model and the top netlist
by `.include` lines. The deck that uses it must load the kit's models as every bench
does. Those netlists are the cells' schematics, whereas the sign-off benches simulate
the drawn detector's extraction in place of its schematic. The test `tests/test_symbol.py`
netlists a schematic that places the symbol and checks the instance's nets against the
.subckt line.

## 3. Registers

The register block is written and read on REF. A write takes wdata into the register at
addr on a REF rising edge while we is high. rdata is registered and shows the register
at addr one REF cycle later. Unused bits and address 0xf read 0. The register map is
given below.

| addr | name | bits | reset | function |
|---|---|---|---|---|
| 0x0 | control | [0] enable, [1] standby, [2] restart | 0x01 | enable low holds the logic in START with every enable low. standby requests standby as stby_req does. Writing restart as 1 starts again from START (it reads 0). |
| 0x1 | override | [0] b, [1] d, [2] f, [3] open loop | 0x00 | a set bit drives the code from the register below in place of the sequencer's. open loop keeps pre high and the pump off in TRACK. |
| 0x2 | b | [4:0] | 16 | write: override code. Read: the code in use. |
| 0x3 | d | [4:0] | 0 | write: override code. Read: the code in use. |
| 0x4 | f | [5:0] | 32 | write: override code. Read: the code in use. |
| 0x5 | g | [1:0] | 1 | pump gain |
| 0x6 | start_bias | [7:0] | 16 | REF cycles from en_bias to en_osc |
| 0x7 | start_osc | [7:0] | 64 | REF cycles from en_osc to the path enables (en_inj, en_div, en_out) |
| 0x8 | start_path | [7:0] | 16 | REF cycles from the path enables to BAND (start-up) or TRACK (wake) |
| 0x9 | settle_preset | [7:0] | 50 | REF cycles a reading waits after a change of f |
| 0xa | settle_code | [7:0] | 8 | REF cycles a reading waits after a change of b or d |
| 0xb | watchdog | [7:0] | 32 | limit of one wait, 32 REF cycles a unit. 0 disables it. |
| 0xc | floor | [7:0] | 4 | least gain that the calibration accepts, 0.78125 MHz a unit |
| 0xd | status | [3:0] state, [4] lock, [5] cal_fail, [6] no count | read only | state of the sequencer (below), lock, failed calibration, and a band search that read no count |
| 0xe | gain | [7:0] | read only | largest gain read by the calibration, 1.5625 MHz a unit (255 at most) |

The sequencer does not see an override. Its searches go on reading the frequency that
the overridden code gives. The status register's state field encodes the sequencer's
states as follows.

| state | code | state | code |
|---|---|---|---|
| START | 0 | TRACK | 5 |
| BAND | 1 | STBY_FINE | 6 |
| CAL | 2 | STBY_HOLD | 7 |
| REBAND | 3 | WAKE | 8 |
| FINE | 4 | | |

## 4. Operation

### 4.1 Conditions of use

The logic must be synthesised from `rtl/ctrl.sv` and clocked by the same REF that
drives the macro. The user must supply the conditions below.

| quantity | condition |
|---|---|
| supply vdd | 1.2 V ± 5 % (1.14 to 1.26 V) |
| temperature | −40 to 85 °C |
| reference ref | 100 MHz square wave between vss and vdd. The benches drive it from 50 to 100 Ω with 20 to 50 ps edges. |
| load on clk_out | 100 fF (the ADC sampler's clock input) |
| output frequency | 3.2 GHz, 32 × REF |
| vctrl | no load beyond a probe, because it adds to C2 (2 pF) |

At ss, 1.14 V and −40 °C clk_out gives no edges, because the single-ended output buffer
gives none at the tank's swing there (obuf_duty_slow, section 7).

### 4.2 Start-up

Reset (rst_n low) is asserted at once. It is released on the second REF edge after
rst_n rises, so a release while REF is stopped holds the logic in reset until REF runs.
Under reset every enable, pre, lock and cal_fail are low, and the codes are at their
reset values (b 16, d 0, f 32, g 1).

START waits 16 REF edges and then turns on en_bias and pre. After start_bias cycles it
turns on en_osc, after start_osc cycles en_inj, en_div and en_out, and after start_path
cycles it hands over to BAND. With the reset values START takes about 1.1 µs.

A frequency reading waits its settling count and then sums the count's advance over M
REF cycles. One count in the sum is 200 MHz/M, so a reading resolves 3.125 MHz at
M = 64, 1.5625 MHz at M = 128 and 0.78125 MHz at M = 256.

BAND searches b bit by bit from 16 with f = 32 and d = 0, reading at M = 64 after each
step, and keeps the code of least frequency error, not the last one tried. A band search
whose readings never differ (no oscillator or no divider) sets "no count" and starts
again from START.

### 4.3 Calibration

CAL holds the band that BAND found and measures the tuning gain f(63) − f(0) of the
delay codes. It reads the frequency once at f = 0 (M = 256), where the injector carries
no current, and then at f = 63 for the coarse codes d = 0, 4, 8 and so on to 28 (M =
128). Among the line codes it looks first at the first coarse peak (a code no lower than
its neighbours, positive and at least a quarter of the best line code), places the peak
by a parabola through that code and its flanks, and reads the codes within two of it.
When that window reads lower than the best coarse code by more than the reading error
(two counts at M = 128, 3.125 MHz), the best code's window is read as well. CAL keeps
the shortest path, code 0 first, among the codes whose gain is within the reading error
of the largest, because the injection phase drifts with the path's delay after
calibration.

When no gain exceeds the floor register, CAL sets cal_fail, keeps d = 0, and FINE then
searches in the direction of the gain read at code 0. The largest gain is kept in the
gain register.

### 4.4 Band and filter preset

REBAND runs the band search again with the calibrated d, so that the lock sits near the
middle of the preset's range. FINE then searches f bit by bit from 32, reading at
M = 128 after each preset has settled, and keeps the code of least frequency error.

### 4.5 Lock and loss of lock

TRACK releases pre and turns on the pump, and the detector takes over the phase. lock
is asserted after 256 REF cycles (2.56 µs) over which the summed advance of the count
stays within one count. The count is judged by its summed advance, not by its value,
because a parked REF-to-carrier phase makes it dither by one. Once locked, lock falls
when the advance summed since lock reaches three counts either way, and the logic goes
back to BAND and runs BAND, CAL, REBAND and FINE again. The lock flag comes later than
the phase. The cold start and relock figures of section 5 judge the output's phase
error (within 10 ps), not the flag.

Every waiting state except STBY_HOLD and a held lock returns to BAND when one wait
outstays the watchdog limit (1024 REF cycles at the reset value), so a TRACK that does
not lock within that time starts the search again. The count restarts at each state,
step and reading. With open loop set, TRACK keeps pre high and the pump off, and the
watchdog does not act in TRACK. An unknown state returns to START.

### 4.6 Standby and wake

Standby is requested by stby_req or by the control register's standby bit, and it is
taken from TRACK only. A request in another state takes effect once TRACK is reached.
STBY_FINE first runs the filter search again with b and d held and stores f. STBY_HOLD
then keeps en_bias and pre high and turns every other block off, so the ladder holds
vctrl and C1 at the stored level while b, d, f and g are held.

When the request is withdrawn, WAKE turns on en_osc, waits start_osc cycles, turns on
en_inj, en_div and en_out, waits start_path cycles and enters TRACK, which releases pre
and turns on the pump. No search runs at wake. With the reset values the two waits are
80 REF cycles (0.8 µs), most of the relock time, while the tank starts within 16.1 to
23.6 ns and the injection path within 3.8 to 4.1 ns of their enables (loop bench, CI of
8040de1). The waits are registers, and the relock figures of section 5 are for their
reset values.

## 5. Results

### 5.1 Corners, sources and runs

The results are given with the IHP SG13G2 models at the three corners below (the
specification, part 2), whose passives and bipolars follow the process corner.

| corner | process | vdd | temperature | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 °C | typ |
| slow | ss | 1.14 V | 85 °C | wcs |
| fast | ff | 1.26 V | −40 °C | bcs |

Each figure names its source. "Transistors" means the leaf cells' schematic netlists
with estimated wire loads between them (tank nodes 50 fF, fast clocks 20 fF, other nets
10 fF), with the drawn detector and pump as their extraction (capacitance only).
"Extracted" means the drawn detector and pump alone. "Model" means the behavioural
model with the logic, fitted in the same bench run at that corner. "Settling run" means
the loop with the behavioural oscillator and dividers fitted at that corner and the
detector, pump, filter and bias in transistors. "Logic" means the RTL in its own
testbench.

"CI" is the sign-off run of `.ci/run` on a clean clone of commit a7e7a5e (`signoff run
signoff/apasilo.toml`, SIGNOFF OPEN with 24 of 29 rows met and every miss on
`signoff/pending`, and `signoff run signoff/sspd.toml`, SIGNOFF PASS). Every row that
the earlier CI of commit 8040de1 judged read the same there to the last digit, so
figures cited from either run are equal. The bench that printed each figure follows "CI".
Every bench runs its own simulations and finds the codes it needs by the logic's rules
(BAND, CAL and REBAND of `benches/osc.py`). Frequencies measured at 50 time steps a
carrier cycle read about 0.13 % (4 MHz) low, because the trapezoidal rule reads a tank
(ωh)²/12 low. Misses are in bold.

### 5.2 Rows of the specification

The table gives every row of the specification (part 2) that is built, with the drawn
detector's own checks. The jitter and flow rows are in section 5.4.

| row | figure | limit | tt | slow | fast | source | status | run |
|---|---|---|---|---|---|---|---|---|
| bank_low | bank.f_low_mhz (before trim) | ≤ 3136 MHz | 2926.15 | 2798.35 | 3068.04 | transistors | met | CI, bank |
| bank_high | bank.f_high_mhz (before trim) | ≥ 3264 MHz | 3487.34 | 3336.03 | 3645.63 | transistors | met | CI, bank |
| bank_overlap | bank.overlap_mhz (before trim) | ≥ 1 MHz | 45.92 | 25.42 | 66.74 | transistors | met | CI, bank |
| inj_span | inj.span_mhz (after trim) | ≥ 24 MHz | 64.47 | 45.51 | 159.32 | transistors | met | CI, inj |
| line_span | inj.line_span_ps | ≥ 312.5 ps | **52.51** | **line does not toggle** | **38.47** | transistors | open | CI, inj |
| bandwidth | loop.bw_mhz | 2 to 5 MHz | **6.896** | 4.973 | **17.942** | model | open (tt, fast) | CI, loop |
| phase_margin | loop.pm_deg | ≥ 55° | 56.5 | 59.1 | **30.4** | model | open (fast) | CI, loop |
| ref_spur | spur.ref_spur_dbc (REF 100 MHz) | ≤ −40 dBc | −63.73 | −59.54 | −56.95 | transistors | met | CI, spur |
| ref_spur_mismatch | spur.ref_spur_dbc, five samples at tt | ≤ −40 dBc | −62.84 to −63.79 | – | – | transistors | met | CI, spur |
| cold_start | loop.cold_lock_us | ≤ 60 µs | 42.18 | 39.43 | 42.43 | model | met | CI, loop |
| relock | loop.relock_us | ≤ 2 µs | 1.380 | 1.384 | 0.975 | model | met | CI, loop |
| relock_stretch | loop.relock_us | ≤ 1 µs (stretch) | **1.380** | **1.384** | 0.975 | model | missed at tt and slow (a stretch row gates nothing) | CI, loop |
| power | power.total_mw (obuf loaded with 100 fF, at the loop's codes) | ≤ 36 mW | 15.235 | – | – | transistors | met | CI, power |
| power_corners | power.total_mw | ≤ 36 mW (stretch) | 15.235 | 13.231 | 17.330 | transistors | met | CI, power |
| tran_lock_tt, tran_lock | loop_tran.lock_ps | ≤ 10 ps | 1.089 | 0.883 | 0.099 | settling run | met | CI, loop_tran |
| tran_count | loop_tran.count_errors (ten REF cycles of the whole chip, both runs) | 0 | 0 | 0 | 0 | transistors | met | CI, loop_tran |
| tran_correction | loop_tran.correction_sign | ≥ 1 | +1 | +1 | +1 | transistors | met | CI, loop_tran |
| model_agreement | loop_tran.step_agree_pct | ≤ 20 % | 14.8 | **28.3** | **20.2** | model against transistors | open (slow, fast) | CI, loop_tran |
| logic_bench | logic.failures | 0 | 0 | – | – | logic | met | CI, logic |
| logic_reset | logic.reset_unknown_outputs | 0 | 0 | – | – | logic | met | CI, logic |
| logic_coverage | logic.line_coverage_pct | ≥ 90 % | 100 % | – | – | logic | met | CI, logic |
| sspd_gain | sspd.kpd_mv_per_ps (drawn cell alone) | ≥ 5 mV/ps | 9.875 | 9.569 | 10.37 | extracted | met | CI, sspd |
| sspd DRC, LVS | kit's KLayout decks, LVS, area | 0 errors, match | 0, match, 8249.2 µm² | – | – | drawn cell | met | CI, sspd |

### 5.3 The project's rows and measured figures

The table gives the project's own rows and the figures that the benches print beside
the rows, from the same CI.

| row or figure | limit | tt | slow | fast | source | status | run |
|---|---|---|---|---|---|---|---|
| bank.step_pct_min to max | about 0.45 % | 0.437 to 0.585 | 0.447 to 0.611 | 0.420 to 0.550 | transistors | measured | CI, bank |
| b and d from BAND, CAL and REBAND | – | 14, 0 | 6, 0 | 25, 1 | transistors | measured | CI, inj |
| inj.gain_d0_mhz_per_v (sign at d = 0) | > 0 | +107.38 | +75.75 | +135.97 | transistors | met | CI, inj |
| inj_drift: inj.drift_gain_ratio_min | ≥ 0.7 | 0.945 | 1.075 | 0.864 | transistors | met | CI, inj |
| spur: b and d, lock level, carrier in the closed run | – | 14, 0, 0.6146 V, 3200.118 MHz | 6, 0, 0.6180 V, 3199.891 MHz | 25, 1, 0.6320 V, 3199.929 MHz | transistors | measured | CI, spur |
| loop.det_kpd_mv_per_ps (the loop bench's detector run through the tank) | – | 7.542 | 7.301 | 7.977 | transistors | measured | CI, loop |
| sspd.kick_fc, sspd.load_delta_ff | 2 fC, 1 fF (budgets) | **2.897**, **2.496** | **4.237**, 0.116 | **4.104**, −1.12 | extracted | open (kick, and the load at tt) | CI, sspd |
| sspd.offset_ps, loop.det_offset_ps (static offset) | – | −4.258, −7.01 | −0.5145, −3.66 | −3.09, −7.16 | extracted, transistors | measured | CI, sspd and loop |
| power: b, d, f and carrier | – | 14, 0, 33, 3198.08 MHz | 6, 0, 35, 3201.31 MHz | 25, 1, 31, 3198.61 MHz | transistors | measured | CI, power |
| power.standby_mw | – | 1.5018 | 1.2851 | 1.7508 | transistors | measured | CI, power |
| power.chip_duty_pct (clk_out on the running chip) | 50 ± 5 % | 51.90 | **58.32** | 50.17 | transistors | open (slow) | CI, power |
| lpf_preset: lpf.preset_settle_ns | ≤ 500 ns | 274.7 | 337.7 | 222.4 | transistors | met | CI, lpf |
| loop_codes: fitted b, d and the cold start's b, d, f | one set | 14, 0 and 14, 0, 33 | 6, 0 and 6, 0, 35 | 25, 1 and 25, 1, 32 | model | met | CI, loop |
| loop.crossover_mhz, loop.kpd_kvco | – | 3.825, 10.709 | 2.851, 7.113 | 9.986, 37.002 | model | measured | CI, loop |
| loop_tran.drift_ps (unstepped run, beside the agreement) | – | 11.15 | 12.59 | 3.32 | transistors | measured | CI, loop_tran |

The loop bench's fit and the model's cold start end on one set of codes at every corner
with no refit. At fast the loop's rows are judged at the fit's own codes (b = 25,
d = 1).

### 5.4 Jitter and the logic's flow

The jitter is an estimate, not a simulated random process, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The loop bench
measures the oscillator's impulse sensitivity from 24 charge kicks of 0.005 q_max in one
transient at 200 steps a carrier cycle, takes the device noise from `.noise` at 32 bias
points of the cycle, adds the sampler's kT/C, the pump's output noise and the filter
resistor's noise, and takes each through the fitted model's transfers at the cold
start's codes. The reference is taken as −150 dBc/Hz flat at 100 MHz, an assumption
that gives −120 dBc/Hz at the output in band. The logic's rows come from the routed
logic of the stock OpenROAD flow (6508 cells, die 440.185 µm square), timed at the
kit's slow and fast libraries with a 5 % derate on cells and nets. The flow stops short
of LVS, because its `make lvs` fails as installed. The table gives the rows.

| row | figure | limit | tt | slow | fast | source | status | run |
|---|---|---|---|---|---|---|---|---|
| jitter | loop.jitter_ps (10 kHz to 40 MHz) | ≤ 1.5 ps rms | 0.2566 | – | – | model with the jitter estimate | met | CI, loop |
| jitter_stretch | loop.jitter_ps | ≤ 1.2 ps (stretch) | 0.2566 | – | – | as jitter | met | CI, loop |
| jitter_corners | loop.jitter_ps | ≤ 1.5 ps (stretch) | 0.2566 | 0.2366 | 0.5212 | as jitter | met | CI, loop |
| flow_setup | flow.setup_slack_ns (worst of slow and fast, 5 % derate) | ≥ 0 | 2.0395 (slow; 3.1927 at fast) | – | – | routed logic | met | CI, flow |
| flow_hold | flow.hold_slack_ns (worst of slow and fast, 5 % derate) | ≥ 0 | 0.1152 (fast; 0.2741 at slow) | – | – | routed logic | met | CI, flow |
| flow_route | flow.route_violations | 0 | 0 | – | – | routed logic | met | CI, flow |
| flow_drc | flow.drc_errors (the kit's KLayout deck) | 0 | **4** | – | – | routed logic | open | CI, flow |
| flow_antenna | flow.antenna_violations | 0 | 0 | – | – | routed logic | met | CI, flow |

The four DRC errors are the deck's global density minima over the die (AFil.g, M1.j,
M2.j, M3.j: Activ 29.6 %, Metal1 26.7 %, Metal2 22.5 % and Metal3 25.1 % against 35 %).
No other rule is broken. The jitter splits by source as given below (ps rms).

| source | tt | slow | fast |
|---|---|---|---|
| reference (assumed −150 dBc/Hz) | 0.2076 | 0.1761 | 0.4345 |
| bias | 0.1054 | 0.1059 | 0.2387 |
| tank, core and bank | 0.0599 | 0.0723 | 0.0860 |
| sampler and pump | 0.0575 | 0.0564 | 0.0978 |
| filter resistor | 0.0570 | 0.0585 | 0.0911 |
| injection path | 0.0387 | 0.0439 | 0.0233 |
| detector's load on the tank | 0.0027 | 0.0039 | 0.0028 |
| output buffer | 0.0033 | 0.0040 | 0.0037 |
| free-running phase noise at 1 MHz | −111.4 dBc/Hz | −112.4 dBc/Hz | −102.1 dBc/Hz |

### 5.5 The whole transistor loop

The whole transistor loop (`make loop CORNER=...`, outside CI) was run once at each
corner on a clean clone of commit c4c97c5, with the codes that the logic's rules found
in the same run. Every block is in transistors, from the leaf cells' schematic netlists,
because the target runs outside the sign-off (the detector too). The run starts 20 mV
above the lock level with the first sample about 90° off, and one transient pauses at
every REF cycle to read the output's phase. The 30 ps REF step is armed once the phase
has drifted less than 0.25 ps per 100 ns for ten REF cycles, and the run ends when the
stepped phase holds the same way (40 to 100 REF cycles after the step). A type-II loop
ends within ±2 ps of 30 ps. The table gives the figures of those runs.

| corner | codes b, d | Kvco at lock | start | acquisition | lock_ps | drift before the step | output after the step | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 14, 0 | 150.4 MHz/V | 124.1° | 512 ns | 0.351 ps | 0.19 ps / 100 ns | 31.19 ps | 204.0 min |
| slow | 6, 0 | 118.0 MHz/V | 125.1° | 702 ns | 0.597 ps | 0.20 ps / 100 ns | 31.80 ps | 205.9 min |
| fast | 25, 1 | 371.9 MHz/V | 115.9° | 354 ns | 0.342 ps | 0.18 ps / 100 ns | 30.79 ps | 182.8 min |

No carrier cycle slipped, and every corner ends within the ±2 ps band. The step is armed
at REF cycle 151 / 178 / 127 (tt / slow / fast), after the filter zero's tail (0.30 to
0.37 µs) has run out.

### 5.6 The crossings

Each block's shortest bench was run once outside CI at the four crossings that the
specification's ranges allow, by `make crossings` on a clean clone of commit d29baf3
(48.4 minutes with two processes), on the leaf cells' schematic netlists. The crossings
are ss at 1.14 V and −40 °C, ff at 1.14 V and 85 °C, ss with bcs passives at 1.14 V and
85 °C, and ff with wcs passives at 1.26 V and −40 °C. The table gives their figures, and
the crossings report (section 3) names each figure's deck.

| block and figure | target | ss, −40 °C | ff, 1.14 V, 85 °C | ss, bcs | ff, wcs |
|---|---|---|---|---|---|
| θ0 of the current that vctrl moves, b = 0 / 16 / 31 | 71° to 127° | 97.1 / 99.5 / 102.2° | 108.4 / 111.6 / 114.3° | 111.5 / 113.8 / 115.9° | 95.8 / 98.6 / 101.4° |
| gain at d = 0, b = 0 / 16 / 31 (MHz/V) | > 0 | +83.9 / +88.2 / +89.5 | +106.7 / +97.0 / +90.5 | +77.2 / +72.3 / +69.1 | +133.4 / +137.8 / +138.9 |
| bank margin high / low (MHz) | ≥ one step | 90.5 / 329.5 | 357.5 / 68.1 | 346.6 / 60.6 | 111.2 / 337.7 |
| bank step 0→1 / 30→31 | about 0.45 % | 0.616 / 0.454 % | 0.551 / 0.419 % | 0.545 / 0.419 % | 0.617 / 0.454 % |
| filter preset to 5 mV | ≤ 500 ns | 369.0 ns | 221.9 ns | 232.7 ns | 325.4 ns |
| bias output current | – | 31.6 µA | 71.0 µA | 66.5 µA | 36.6 µA |
| detector gain / kick (schematic cell) | ≥ 5 mV/ps / 2 fC | 11.01 / **4.41** | 8.54 / **2.58** | 8.21 / **3.60** | 11.33 / **2.37** |
| counter: largest count error | ≤ 1 | 1 | 1 | 1 | 1 |
| div2 from the limiting buffer's copy (0.22 V a side) divides at | 2.8 to 3.8 GHz | 2.8 to 3.8 GHz | 2.8 to 4.0 GHz | **2.8 and 3.2 GHz** | 2.8 to 4.0 GHz |
| output buffer alone, duty at 0.22 / 0.30 / 0.55 V a side | 50 ± 5 % | **no edges / no edges** / 48.0 % | 51.1 / 50.7 / 50.0 % | **no edges** / 53.2 / 47.4 % | 51.0 / 50.8 / 50.2 % |
| delay line span (first cut) | ≥ 312.5 ps | **no output** | **50.5 ps** | **no output** | **49.4 ps** |

The same target started the oscillator assembly at 1.26 V and 85 °C (tt, and ff with
bcs passives) from rest at b = 0 and then stepped b to 31. The highest tank node was
1.569 / 1.571 V at the start and **1.944 / 1.925 V** after the bank step, against the
1.65 V gate limit of the kit's low-voltage devices.

## 6. Plots

### 6.1 Tuning

![tuning curves](plots/tuning.png)

The tuning plot was drawn by `benches/plots.py` from the bank and injection benches of
the CI of commit a7e7a5e, whose figures section 5 gives. The left panel gives each bank code's range from vctrl
0.3 V to 0.9 V at d = 0 for slow, tt and fast, with the band 3.2 GHz ± 2 % shaded. The
frequency falls as b rises, each corner's ranges cross the band, and adjacent codes
overlap. The right panel gives the injection span f(0.9 V) − f(0.3 V) at the delay codes
that CAL read. At d = 0 the span has the loop's sign at every corner. At tt the line's
codes tune the other way, at slow they give small spans of either sign, and at fast code 1
gives the largest span, which falls as the code rises.

### 6.2 Cold start

![cold start](plots/cold_start.png)

The cold start plot was drawn by `benches/plots.py` from the loop bench of the CI of
commit a7e7a5e at tt, in which the cold start took 42.18 µs. The panels give the output's phase error with the ±10 ps band shaded,
vctrl and the codes b, d and f against time. vctrl follows the preset while the logic
reads. It sits at the level of f = 32 during BAND, at 0 V (f = 0) for CAL's first
reading and near vdd (f = 63) while d steps through the coarse codes and the window about
the first peak. It then returns to f = 32 for REBAND and steps with FINE's search. CAL
keeps d = 0. In TRACK the phase error enters the band and stays there.

### 6.3 Relock

![relock](plots/relock.png)

The relock plot comes from the same run (loop bench of the CI of commit a7e7a5e at tt),
in which relock took 1.380 µs. Standby holds b, d and f, and the wake request comes at
1 µs. Before the request the oscillator is off and the plotted phase error has no
meaning. Because the oscillator restarts with an arbitrary phase, the model holds its
phase 0.45 of a carrier cycle from the lock place from the request until the pump starts
(the design failures, section Model). Then vctrl rises and settles, and the phase error
enters the ±10 ps band and stays there.

### 6.4 The whole transistor loop

![whole transistor loop](plots/whole_loop.png)

The plot was drawn by `benches/plots.py --whole` from the runs of section 5.5 (`make
loop` on clean clones of commit c4c97c5). The upper panel gives the phase error after
the first REF edge at slow, tt and fast, from the logic's codes and 20 mV above the lock
level. Fast undershoots furthest and settles first (acquisition 354 ns), slow settles
last (702 ns). The lower panel gives the output's phase after the 30 ps REF step. Fast
overshoots most, and every corner ends near 30 ps (31.19 / 31.80 / 30.79 ps at tt /
slow / fast).

### 6.5 The detector's layout

![detector layout](plots/sspd_layout.png)

The detector and pump (108.4 × 76.1 µm, 8249.2 µm²) are drawn in Magic by
`layout/sspd.tcl` with the kit's device generators, and the plot by `layout/sspd_png.py`
from the GDS of `make layout`. The bias decoupling capacitor sits at the top left and
the two 8 µm coupling capacitors at the top centre, which the tank inputs reach on
TopMetal1 from the top edge. Below them lie the pump's PMOS row and the sampler's NMOS
row. The sampler and its antiphase dummy are a matched pair on each side of the
vertical axis, and trk and trkb reach the four switches from a trunk on the axis. The
logic (REF pulse shaper, track pulse and window) fills the two rows at the bottom, under
the pump's output legs, with the track pulse's delay capacitors left of the axis. The
design review table (section 2) gives the drawn detector's findings.

### 6.6 Phase noise by source

![phase noise by source](plots/phase_noise.png)

The plot was drawn by `benches/plots.py --phase-noise` from the loop bench of the CI of
commit a7e7a5e at tt. It is an estimate (section 5.4). The dashed line is the free-running
oscillator, the coloured lines each source's contribution at the output with the loop
locked, and the heavy line their sum, with the jitter band of 10 kHz to 40 MHz shaded.
In band the assumed reference sets the output at about −118 dBc/Hz. The loop passes it
out to its bandwidth (6.9 MHz at tt), and above that the output follows the free-running
oscillator, whose own noise comes mostly from the bias through the core's unfiltered
tail mirror.

## 7. Open items

Every item that is not met is on the sign-off's pending list (`signoff/pending`) with
its reason, except the stretch row, which gates nothing. A row that misses after three
recorded attempts stays printed as unmet with its best figure. The table gives the
items that are not met.

| item | what is unmet | figure and run |
|---|---|---|
| line_span | the product's first-cut line spans far less than a period and stops at slow | 52.51 ps at tt, no toggle at slow, 38.47 ps at fast (CI of 8040de1), after twelve recorded attempts |
| bandwidth | the loop gain spreads with the corner, because CAL keeps d = 0 at tt and slow and d = 1 at fast and the injector's V-to-I follows the transistor | 6.896 / 4.973 / 17.942 MHz against 2 to 5 MHz (CI of 8040de1) |
| phase_margin | margin at fast, for the same spread | 30.4° at fast against 55° (CI of 8040de1) |
| model_agreement | model and transistors part most where the loop rings | 28.3 % at slow and 20.2 % at fast against 20 % (CI of 8040de1) |
| relock_stretch | stretch row, gates nothing | 1.380 / 1.384 µs at tt / slow against 1 µs (CI of 8040de1) |
| flow_drc | the routed logic misses the kit's global density minima, which the flow's fill does not reach | 4 errors (Activ, Metal1 to Metal3 at 22.5 to 29.6 % against 35 %; CI of a7e7a5e), after three recorded attempts |
| osc_tail_filter | the core's tail mirror has no R·C filter on its gate, so the bias's noise reaches the tail | the bias gives 0.105 / 0.106 / 0.239 ps of the jitter (CI of a7e7a5e) |
| delay_line | the line that spans a period is not in the product | as line_span |
| injector_v_to_i | the injector's tails are NMOS degenerated by about 40 Ω, so its gain follows the transistor | see bandwidth |
| obuf_duty_slow | no edges at clk_out on the running chip at ss, 1.14 V and −40 °C, and the duty at slow, because the single-ended buffer alone gives no edges at small swings at ss and −40 °C and at ss with bcs passives | clk_out held at vdd with the tank at 3197.3 MHz and 0.21 V a side (the power bench's running deck at that crossing, b 6, d 0, f 32, on a clean clone of commit 90e0aaf), 58.32 % at slow (CI of 8040de1), the buffer alone in the crossings of section 5.6 |
| sspd_kick | the drawn sampler's kick and the tank load's change at tt exceed their budgets, while ref_spur is met | 2.897 / 4.237 / 4.104 fC against 2 fC, 2.496 fF at tt against 1 fF (CI of 8040de1) |
| div2_ss_bcs | div2 from the limiting buffer's copy (0.22 V a side) misses 3.6 and 3.8 GHz at ss with bcs passives | divides at 2.8 and 3.2 GHz only (`make crossings` of d29baf3) |
| bank_step_peak | a bank step from b = 0 to 31 at 1.26 V and 85 °C drives a tank node above the 1.65 V gate limit | 1.944 V at tt, 1.925 V at ff with bcs passives (`make crossings` of d29baf3) |
| spur_window | the spur bench's closed run reads the pull-in, so ref_spur reads the pull-in's staircase, not the steady ripple | the carrier moves +0.212 / +0.275 / +0.932 MHz between the window's cycles against 0.1 MHz (CI of 8040de1) |
| settle_check | the open-loop sweeps' settling print compares two halves of a 4-cycle window, which can miss a slow tail | a 0.18 MHz tail of b4 turned on at 0.9 V missed after 6 cycles (scratch runs of the bank bench at tt) |
| ci_time | CI may take longer than the architecture's budget of 60 minutes | 53 minutes for the CI of a7e7a5e on 8 cores, but 63.6 and 65.5 minutes for the landing runs of the two heads before it |

A starved delay line with its polarity swap, an injector of one pair with an rppd
replica V-to-I and a gain code, and the logic's GAIN state are drawn outside the product
and are not part of this IP yet.
