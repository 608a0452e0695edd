# apasilo

apasilo is a 3.2 GHz sub-sampling PLL in IHP SG13G2 CMOS (1.2 V ±5 %, −40 to 85 °C)
that clocks a high-speed ADC's sampler. It takes a 100 MHz reference and multiplies it
by 32. The LC tank has no varactor: a 5-bit MIM bank sets the band, and self-injection
locking tunes within it. A delayed copy of the tank voltage is injected back into the
tank, and the injected current follows the loop's control voltage. A sub-sampling
detector compares the carrier itself with the reference. A frequency-locked helper (÷2,
÷16 with capture) lets the logic (CTRL) pick the band, calibrate the injection phase,
preset the filter and hand over to the detector.

```
 REF 100 MHz ─► SSPD (AC-coupled sampler, antiphase dummy) ─► gm pump ─► LPF ──vctrl──► INJ ──► tank ◄── BANK b[4:0]
                 ▲                                       ▲ preset f[5:0]  ▲ bypass ▲ line │  ▲    coil (pi model, outside every cell)
                 │  window: ck2 periods                  │                │  pair  │ pair │  └── OSC core (NMOS pair, tail mirror, clamp)
                 └──────────── tank ─────────────────────┼──── LBUF (CML) ┘        │      │
                                                         │       └─ cp/cn ─► DLY ──┘d[4:0]├──► OBUF ──► CLK_OUT (100 fF)
   CTRL ◄── cnt[3:0] ◄── DIV16 + capture ◄── DIV2 ◄──────┼───────────┘                    │
    └─► b, d, f, g, pre, enables, lock                   CGM bias ──► osc, dly, inj, sspd
```

At d = 0 the injector's bypass pair takes the limiting buffer's fast CML copy, so the
reset path is one CML stage, one driver and the pair (about 65 ps at tt); at d = 1 to 31
its second pair takes the delay line's output.

The datasheet (doc/datasheet.md) gives the IP's pins, registers, operation, results and
plots. The macro is placed in a chip's schematic by its xschem symbol `top/apasilo.sym`
and wired to the logic (`rtl/ctrl.sv`, module ctrl, synthesised separately).

## Results

The table gives every row of the specification and the project's own rows. "CI" is the
sign-off run of `.ci/run` on a clean clone of commit a7e7a5e (`signoff run
signoff/apasilo.toml`, SIGNOFF OPEN with 24 of 29 rows met and every miss on
`signoff/pending`, and `signoff run signoff/sspd.toml`, SIGNOFF PASS; 53 minutes on 8
cores). Every row that the CI of 8040de1 judged read the same to the last digit; the
jitter and flow rows are new. Every figure comes from the IHP SG13G2 models. The
detector and pump (sspd) are drawn, and every bench simulates their extraction
(capacitance only); the other cells are schematic netlists with estimated wire loads
between them. Transistor rows come from the leaf cells, model rows from the behavioural
model fitted in the same bench run at that corner. Every bench runs its own simulations,
and every bench that needs codes finds them by the logic's rules (BAND, CAL and REBAND
of `benches/osc.py`) in its own runs. Frequencies measured at 50 time steps a carrier
cycle read about 0.13 % (4 MHz) low, because the trapezoidal rule reads a tank (ωh)²/12
low. Rows marked open are on `signoff/pending` with their reason.

| row or figure | limit | tt | slow | fast | status | run |
|---|---|---|---|---|---|---|
| bank_low: bank.f_low_mhz (before trim) | ≤ 3136 MHz | 2926.15 | 2798.35 | 3068.04 | met | CI, bank |
| bank_high: bank.f_high_mhz (before trim) | ≥ 3264 MHz | 3487.34 | 3336.03 | 3645.63 | met | CI, bank |
| bank_overlap: bank.overlap_mhz (before trim) | ≥ 1 MHz | 45.92 | 25.42 | 66.74 | met | CI, bank |
| bank.step_pct_min to max | about 0.45 % | 0.437 to 0.585 | 0.447 to 0.611 | 0.420 to 0.550 | measured | CI, bank |
| inj: b and d from BAND, CAL, REBAND | – | 14, 0 | 6, 0 | 25, 1 | measured | CI, inj |
| inj_span: inj.span_mhz (after trim) | ≥ 24 MHz | 64.47 | 45.51 | 159.32 | met | CI, inj |
| line_span: inj.line_span_ps | ≥ 312.5 ps | **52.51** | **line does not toggle** | **38.47** | open | CI, inj |
| inj.gain_d0_mhz_per_v (R1: sign at d = 0) | > 0 | +107.38 | +75.75 | +135.97 | met | CI, inj |
| inj_drift: inj.drift_gain_ratio_min (project row) | ≥ 0.7 | 0.945 | 1.075 | 0.864 | met | CI, inj |
| ref_spur: spur.ref_spur_dbc (extracted detector, REF 100 MHz) | ≤ −40 dBc | −63.73 | −59.54 | −56.95 | met | CI, spur |
| spur: b and d, lock level, carrier in the closed run | – | 14, 0, 0.6146 V, 3200.118 MHz | 6, 0, 0.6180 V, 3199.891 MHz | 25, 1, 0.6320 V, 3199.929 MHz | measured | CI, spur |
| ref_spur_mismatch: five samples at tt (extracted) | ≤ −40 dBc | −62.84 to −63.79 | – | – | met | CI, spur |
| sspd_gain: sspd.kpd_mv_per_ps (drawn cell alone) | ≥ 5 mV/ps | 9.875 | 9.569 | 10.37 | met | CI, sspd |
| loop.det_kpd_mv_per_ps (R34: the loop bench's detector run through the tank) | – | 7.542 | 7.301 | 7.977 | measured | CI, loop |
| sspd.kick_fc, sspd.load_delta_ff (drawn cell) | 2 fC, 1 fF (budgets) | **2.897**, 2.496 | **4.237**, 0.116 | **4.104**, −1.12 | open (kick) | CI, sspd |
| sspd.offset_ps, loop.det_offset_ps (static offset) | – | −4.258, −7.01 | −0.5145, −3.66 | −3.09, −7.16 | measured | CI, sspd and loop |
| sspd DRC (kit's KLayout decks), LVS, area | 0 errors, match | 0, match, 8249.2 µm² | – | – | met | CI, sspd |
| power: power.total_mw (obuf loaded, at the loop's codes) | ≤ 36 mW | 15.235 | 13.231 | 17.330 | met | CI, power |
| power: b, d, f and carrier (R31) | – | 14, 0, 33, 3198.08 MHz | 6, 0, 35, 3201.31 MHz | 25, 1, 31, 3198.61 MHz | measured | CI, power |
| power.standby_mw (R17) | – | 1.5018 | 1.2851 | 1.7508 | measured | CI, power |
| power.chip_duty_pct (clk_out on the running chip) | 50 ± 5 % | 51.90 | **58.32** | 50.17 | open (slow) | CI, power |
| lpf_preset: lpf.preset_settle_ns (project row) | ≤ 500 ns | 274.7 | 337.7 | 222.4 | met | CI, lpf |
| loop_codes: fitted b, d (R30) and the cold start's b, d, f (project row) | one set | 14, 0 and 14, 0, 33 | 6, 0 and 6, 0, 35 | 25, 1 and 25, 1, 32 | met | CI, loop |
| bandwidth: loop.bw_mhz | 2 to 5 MHz | **6.896** | 4.973 | **17.942** | open (tt, fast) | CI, loop |
| phase_margin: loop.pm_deg | ≥ 55° | 56.5 | 59.1 | **30.4** | open (fast) | CI, loop |
| loop.crossover_mhz, loop.kpd_kvco (R18) | – | 3.825, 10.709 | 2.851, 7.113 | 9.986, 37.002 | measured | CI, loop |
| cold_start: loop.cold_lock_us | ≤ 60 µs | 42.18 | 39.43 | 42.43 | met | CI, loop |
| relock: loop.relock_us | ≤ 2 µs | 1.380 | 1.384 | 0.975 | met | CI, loop |
| jitter: loop.jitter_ps (estimate: impulse sensitivity and .noise of transistor runs through the model's transfers; reference taken as −150 dBc/Hz flat at 100 MHz) | ≤ 1.5 ps (jitter_stretch 1.2 at tt, jitter_corners 1.5, stretch) | 0.2566 | 0.2366 | 0.5212 | met | CI, loop |
| loop.jitter_ref_ps, jitter_bias_ps, jitter_osc_ps, jitter_pump_ps, jitter_filter_ps, jitter_inj_ps | – | 0.2076, 0.1054, 0.0599, 0.0575, 0.0570, 0.0387 | 0.1761, 0.1059, 0.0723, 0.0564, 0.0585, 0.0439 | 0.4345, 0.2387, 0.0860, 0.0978, 0.0911, 0.0233 | measured | CI, loop |
| loop.osc_pn_1mhz_dbc (free running, estimate), loop.isf_rms | – | −111.4 dBc/Hz, 0.703 | −112.4 dBc/Hz, 0.702 | −102.1 dBc/Hz, 1.074 | measured | CI, loop |
| tran_lock, tran_lock_tt: loop_tran.lock_ps (settling run) | ≤ 10 ps | 1.089 | 0.883 | 0.099 | met | CI, loop_tran |
| tran_count: loop_tran.count_errors (ten transistor cycles, both runs) | 0 | 0 | 0 | 0 | met | CI, loop_tran |
| tran_correction: loop_tran.correction_sign | ≥ 1 | +1 | +1 | +1 | met | CI, loop_tran |
| model_agreement: loop_tran.step_agree_pct | ≤ 20 % | 14.8 | **28.3** | **20.2** | open (slow, fast) | CI, loop_tran |
| loop_tran.drift_ps (unstepped run, beside the agreement) | – | 11.15 | 12.59 | 3.32 | measured | CI, loop_tran |
| logic_bench, logic_reset, logic_coverage | 0, 0, ≥ 90 % | 0, 0, 100 % | – | – | met | CI, logic |
| flow_setup, flow_hold: flow.setup_slack_ns, flow.hold_slack_ns (routed logic at 100 MHz, worst of the slow and fast libraries, 5 % derate) | ≥ 0 ns | 2.0395 (slow), 0.1152 (fast) | – | – | met | CI, flow |
| flow_route, flow_antenna: flow.route_violations, flow.antenna_violations | 0 | 0, 0 | – | – | met | CI, flow |
| flow_drc: flow.drc_errors (the kit's KLayout deck, main, density and extra rules) | 0 | **4** (global density minima: AFil.g, M1.j, M2.j, M3.j) | – | – | open | CI, flow |

The loop bench's fit and the model's cold start end on one set of codes at every corner
with no refit: the model's frequency at each code that BAND and REBAND read on the
transistors is pinned to that reading, and REBAND's readings through the line start 30
carrier cycles before their window (doc/failures.md, section Model). The bank table of
the fit comes from seven codes by the bank law of `benches/model.py` (within 0.65 MHz of
all 32 codes read). At fast the loop's rows are now judged at the fit's own codes
(b = 25, d = 1), where the bandwidth reads 17.94 MHz and the margin 30.4°.

The datasheet's plots of the tuning curves, the cold start, the relock and the phase
noise by source (doc/plots/tuning.png, cold_start.png, relock.png, phase_noise.png) are
drawn by `benches/plots.py` from the run folders of the CI of a7e7a5e. The jitter
estimate is dominated by the reference's assumed noise, which the loop passes out to its
bandwidth (6.9 / 5.0 / 17.9 MHz), and then by the bias, whose noise reaches the core's
tail unfiltered (pending osc_tail_filter).

The drawn detector and pump are in doc/plots/sspd_layout.png (108.4 × 76.1 µm, drawn
by `layout/sspd_png.py` from the GDS of `make layout`); doc/design_review.rst, section
2, gives the drawn detector's findings.

CI prints each bench's time. Every bench and corner starts at once, and every bench but
the transistor-cycle one runs at nice 10. In the CI of a7e7a5e the benches took 20 to 24
minutes a corner (bank, inj, spur and each mismatch sample, power), 30 (loop, with the
jitter estimate's 5.3 to 5.7 CPU-minutes) and 13 to 14 (loop_tran), against the budgets
of 8 (bank, inj, spur), 6 (each mismatch sample, power), 15 (loop) and 25 (loop_tran)
minutes of the architecture, section 5. The flow bench (2 cores) ended last, after 41.7
minutes, and the faults took 11 minutes after it. The whole CI took 53 minutes here,
against 63.6 and 65.5 minutes for the landing runs of the two heads before it, so
ci_time stays pending.

A starved delay line with its polarity swap, an injector of one pair with an rppd
replica V-to-I and the gain code g, and the logic's GAIN are drawn on a development branch
that did not land; they are not in the product yet (doc/failures.md, sections
Injection path and Logic, and doc/attempts/line_span-12).

The whole transistor loop (`make loop CORNER=...`, outside CI) was run once at each
corner on a clean clone of commit c4c97c5, with the codes that the logic's rules found
in the same run (BAND, CAL and REBAND in `benches/osc.py`). It starts 20 mV above the
lock level with the first sample about 90° off, and one transient pauses at every REF
cycle to read the output's phase: the 30 ps REF step is armed once the phase has drifted
less than 0.25 ps per 100 ns for ten REF cycles, and the run ends when the stepped phase
holds the same way (40 to 100 REF cycles after the step). A type-II loop ends within
±2 ps of 30 ps (doc/plots/whole_loop.png, drawn by `benches/plots.py --whole` from
these runs).

| corner | codes b, d | Kvco at lock | start | acquisition | lock_ps | drift before the step | output after the step | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 14, 0 | 150.4 MHz/V | 124.1° | 512 ns | 0.351 ps | 0.19 ps / 100 ns | 31.19 ps | 204.0 min |
| slow | 6, 0 | 118.0 MHz/V | 125.1° | 702 ns | 0.597 ps | 0.20 ps / 100 ns | 31.80 ps | 205.9 min |
| fast | 25, 1 | 371.9 MHz/V | 115.9° | 354 ns | 0.342 ps | 0.18 ps / 100 ns | 30.79 ps | 182.8 min |

No carrier cycle slipped, and every corner ends within the ±2 ps band. The step is armed
at REF cycle 151 / 178 / 127, after the filter zero's tail (0.30 to 0.37 µs) has run out;
the run of 044fc47, armed at 1 ps per 100 ns, read 32.46 / 33.18 / 31.74 ps because that
tail was still running (doc/failures.md, section Whole loop). The three runs ran beside
the CI of 4c98491 for most of its time.

Each block's shortest bench was run once outside CI at the four crossings (ss at 1.14 V
and −40 °C, ff at 1.14 V and 85 °C, ss with bcs passives at 1.14 V and 85 °C, ff with wcs
passives at 1.26 V and −40 °C) by `make crossings` on a clean clone of commit d29baf3
(48.4 minutes with two processes). The table gives its figures; doc/crossings.md, which
the target writes, names each figure's deck and run folder and gives the core's peak
node voltage at 1.26 V and 85 °C.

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
| core peak node, 1.26 V and 85 °C (tt / ff with bcs) | ≤ 1.65 V | 1.569 / 1.571 V at the start, **1.944 / 1.925 V** after a bank step from b = 0 to 31 | | | |

At ss, 1.14 V and −40 °C clk_out gives no edges on the running chip, because the
single-ended output buffer gives none at the tank's swing there (obuf_duty_slow, from
the power bench run at that crossing on a clean clone of 90e0aaf). The misses are on
`signoff/pending` (obuf_duty_slow, sspd_kick, div2_ss_bcs, delay_line, bank_step_peak).

## On a fresh machine

The machine needs ngspice 45, xschem, Magic, Icarus Verilog, Verilator, OpenVAF, Yosys,
OpenROAD and KLayout with the OpenROAD flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT`, and the sign-off command `signoff`, a tool that the
project needs: it judges the rows of the specification, and only a last line of
SIGNOFF PASS is signed off (SIGNOFF OPEN means every miss is on `signoff/pending`).

Run the main job, the whole transistor loop at the typical corner from the codes that
the logic's rules find (acquisition from 20 mV and 90° off, then a 30 ps reference
step; it prints `lock_ps` and the output's phase after the step; about three and a half
hours):

    python3 -m pip install -r requirements.txt && make loop

Run the tests:

    python3 -m pip install -r requirements.txt && make test

CI (`.ci/run`) installs what it uses, rebuilds the netlists, runs the tests, draws the
detector's layout (`make layout`) and runs `signoff run` on every configuration in
`signoff/` at once (`apasilo.toml` for the chip, `sspd.toml` for the drawn detector),
each with all its benches and corners started together, then prints each bench's time
and the pending list.

## Layout of the project

| path | what |
|---|---|
| `cells/CELL.sch`, `.sym` | the leaf cells, xschem schematics with the reason for each size beside its device |
| `cells/CELL.spice` | their netlists, generated by xschem (`make netlists`; the first line says so) |
| `layout/sspd.tcl` | the detector and pump drawn in Magic with the kit's device generators (`make layout` writes `build/layout/sspd.gds`); `layout/sspd_png.py` draws `doc/plots/sspd_layout.png` |
| `top/apasilo.spice` | the hand-written top netlist: leaf cells, coil and wire loads |
| `top/apasilo.sym` | the macro's xschem symbol (every pin of apasilo_pins, cnt3..cnt0 included), whose netlist brings in the leaf cells, the coil and the top netlist; `tests/test_symbol.py` netlists it from `tests/cases/apasilo_sym.sch` |
| `models/coil.spice` | the coil, a pi model with Q 12 / 11 / 10 at −40 / 27 / 85 °C, outside every cell |
| `models/osc_phase.va`, `models/apasilo_model.spice` | the behavioural model: the phase oscillator (OpenVAF) and the detector, pump, filter and counter as their equations |
| `rtl/ctrl.sv` | the logic (CTRL): start-up, band search, delay calibration, fine search, lock, standby, registers (the register map is in the datasheet, section 3) |
| `flow/` | the logic's settings for the stock OpenROAD flow (`config.mk`, `ctrl.sdc`, routing tracks, global routing, metal fill rules) and `report.tcl`, which times the routed logic at slow and fast with a 5 % derate and checks its antennas (`make flow`, about 20 minutes on 2 cores) |
| `benches/` | sign-off benches bank, inj, spur, power, lpf, loop (`loop.py` with the jitter estimate of `jitter.py`, also `--tran` with `loop_tran.py`), logic, flow (the logic through the stock OpenROAD flow), and sspd (the drawn detector alone); the project's own div16, dly, loop_whole (`make loop`), crossings (`make crossings`); osc.py (code sweeps and the logic's BAND, CAL, REBAND and FINE rules, which every bench that needs codes uses), meas.py, model.py, spice.py, plots.py, times.py |
| `tests/` | pytest; `tests/logic/` the logic's testbench and reset test; `tests/faults/` the planted faults; `tests/cases/` the symbol's test schematic |
| `signoff/` | the sign-off configurations (`apasilo.toml`, `sspd.toml`), the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.md`), the design review table (`design_review.rst`), the crossing table (`crossings.md`, written by `make crossings`), design failures, attempts and plots |
