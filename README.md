# apasilo

apasilo is a 3.2 GHz sub-sampling PLL in IHP SG13G2 CMOS (1.2 V ±5 %, −40 to 85 °C)
that clocks a high-speed ADC's sampler. It takes a 100 MHz reference and multiplies it
by 32. The LC tank has no varactor: a 5-bit MIM bank sets the band, and self-injection
locking tunes within it. A delayed copy of the tank voltage is injected back into the
tank, and its current follows the loop's control voltage. A sub-sampling detector
compares the carrier itself with the reference. A frequency-locked helper (÷2, ÷16 with
capture) lets the logic pick the band; the logic comes in a later issue.

```
 REF 100 MHz ─► SSPD (AC-coupled sampler, antiphase dummy) ─► gm pump ─► LPF ──vctrl──► INJ ──► tank ◄── BANK b[4:0]
                 ▲                                       ▲ preset f[5:0]   ▲      │  ▲    coil (pi model, outside every cell)
                 │  window: ck2 periods                  │                 │d[4:0]│  └── OSC core (NMOS pair, tail mirror)
                 └──────────── tank ────────────── DLY ◄─┼──── LBUF ◄─────────────┤
                                                         │                        ├──► OBUF ──► CLK_OUT (100 fF)
   CTRL (later issue) ◄── cnt[3:0] ◄── DIV16 + capture ◄─┴── DIV2 ◄── LBUF        │
                                       CGM bias ──► osc, dly, inj, sspd
```

## Results

Figures from the sign-off run of CI on a clean clone (`signoff run
signoff/apasilo.toml`, IHP SG13G2 models, schematic netlists: nothing is drawn yet),
the run of commit 81249e6 (CI time 72 minutes; `build/signoff/apasilo/report.json`), unless the run column names the project's own bench
(`make BENCH CORNER=...`, run folder `build/BENCH/CORNER`, same cells). "open" rows are
on `signoff/pending` with their reason.

| row or figure | limit | tt | slow | fast | status | run |
|---|---|---|---|---|---|---|
| bank.f_low_mhz (bank_low, before trim) | ≤ 3136 MHz | 2928.3 | 2756.8 | 3079.8 | met | sign-off, bank |
| bank.f_high_mhz (bank_high, before trim) | ≥ 3264 MHz | 3394.0 | **3259.4** | 3564.4 | open (slow) | sign-off, bank |
| bank.overlap_mhz (bank_overlap, before trim) | ≥ 1 MHz | **−16.5** | 7.6 | 6.1 | open (tt) | sign-off, bank |
| inj.span_mhz (inj_span, after trim) | ≥ 24 MHz | 46.8 (d = 1) | **4.3** (d = 31) | 226.4 (d = 1) | open (slow) | sign-off, inj |
| inj.gain_d0_mhz_per_v (R1: sign at d = 0) | > 0 | −20.7 | −44.5 | +78.0 | open (tt, slow) | sign-off, inj |
| spur.ref_spur_dbc (ref_spur, schematic) | ≤ −40 dBc | −50.1 | no figure | −58.7 | open (slow) | sign-off, spur |
| power.total_mw (power) | ≤ 36 mW | 12.59 | 10.05 | 14.70 | met | sign-off, power |
| loop_tran.lock_ps (tran_lock_tt, tran_lock) | ≤ 10 ps | 2.55 | 2.64 | not finished | tt, slow met; the fast run of this window was still running when the session ended (4.71 ps with the first window) | tt: `signoff sim signoff/apasilo.toml loop_tran --corner tt` of commit 21f20ed (38 min); slow (42 min), fast: the loop bench run outside signoff (`make loop CORNER=...`) of the same commit |
| loop_tran.lock_ps, lock window 0.3 to 0.5 µs (first try) | ≤ 10 ps | 11.47 | 10.38 | 4.71 | superseded | sign-off, loop_tran (34 / 40 / 48 min) |
| lpf.preset_settle_ns (project row lpf_preset) | ≤ 500 ns | 424.2 | **621.6** | 307.5 | open (slow) | sign-off, lpf |
| sspd.kpd_mv_per_ps (R5: detector gain) | – | 9.34 | 10.47 | 9.61 | measured | make sspd |
| sspd.kick_fc (R4, target ≤ 2 fC) | – | 2.55 | 2.31 | 2.26 | target missed | make sspd |
| div16.count_err_max (R8) | ≤ 1 count | 1 | 1 | 1 | met | make div16 |
| dly.dly_span_ps, codes 1 to 31 (R3: ≥ 1 period at slow) | ≥ 312 ps | 55.9 | **52.7** | 38.4 | target missed | make dly |
| bandwidth, phase margin, jitter, cold start, relock, model agreement | – | – | – | – | not built yet (model, logic) | – |
| logic and flow rows | – | – | – | – | not built yet | – |


Each row names the run that made it; `signoff run signoff/apasilo.toml` writes every
figure to `build/signoff/apasilo/report.json`. What is not met or not built yet is in
`signoff/pending`, which CI prints.

## On a fresh machine

The machine needs ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`, and the
sign-off command `signoff`, a tool that the project needs: it judges the rows of the
specification, and only a last line of SIGNOFF PASS is signed off (SIGNOFF OPEN means
every miss is on the pending list).

Run the main job, the whole transistor loop at the typical corner (acquisition from
20 mV and 90° off, then a 30 ps reference step; it prints `lock_ps`):

    python3 -m pip install -r requirements.txt && make loop

Run the tests:

    python3 -m pip install -r requirements.txt && make test

CI (`.ci/run`) installs what it uses, rebuilds the netlists, runs the tests and
`signoff run signoff/apasilo.toml`.

## Layout of the project

| path | what |
|---|---|
| `cells/CELL.sch`, `.sym` | the leaf cells, xschem schematics with the reason for each size beside its device |
| `cells/CELL.spice` | their netlists, generated by xschem (`make netlists`; the first line says so) |
| `models/coil.spice` | the coil, a pi model with Q 12 / 11 / 10 at −40 / 27 / 85 °C, outside every cell |
| `top/apasilo.spice` | the hand-written top netlist: leaf cells, coil and wire loads |
| `stand_in/` | behavioural stand-ins of the cells, a documented view used to close the loop first |
| `benches/` | bank, inj, spur, power, loop_tran, lpf (sign-off benches); sspd, div16, dly (the project's own); osc.py (the code sweeps), meas.py (measurements), spice.py (the runner), plots.py |
| `tests/` | pytest: measurements on synthetic waveforms, cell ports and devices, bench failures, the coil |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | the review table, design failures, attempts and plots |
