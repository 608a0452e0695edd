# apasilo review table

The design review of the plan (its findings R1 to R11) and the second review of the plan
(cases 1 to 5): for each, the test or run that shows it handled, its status and figure.
Runs are named by bench and corner; sign-off runs are `signoff run
signoff/apasilo.toml` (report `build/signoff/apasilo/report.json`), the project's own
benches are `make BENCH CORNER=...` (run folder `build/BENCH/CORNER`).

REVIEW_TABLE

## Second review of the plan

The cases were found by reading the plan; each was checked against what is built now.
Those that held for the plan are entered here in short; each unbuilt part carries its
rule in `signoff/pending`.

1. **A slow slip never declares loss of lock.** Held for the plan: judging loss of lock
   on a windowed sum of 3 counts over 128 cycles misses a slip of 1.3 counts a window,
   and the lock test passes on frequency alone. Rule for the logic: TRACK compares each
   captured count with the one stored at lock, without restarting, and declares loss at
   a departure of 3 counts; a logic test with a slow slip. Status: not built yet (logic).
2. **A binary band search can end one step from the nearest code.** Held for the plan:
   the last code of a binary search may be up to one step plus the count's resolution
   away, which the 24 MHz span cannot absorb about its middle. Rule: keep the measured
   code of least |error|; a logic test sweeps the bank's offset across one step. The
   benches' own band searches (`benches/osc.py`) already keep the nearest measured
   code. Status: not built yet (logic).
3. **Standby holds a filter code from another temperature.** Held for the plan: f found
   cold, then a warm standby presets an old level several MHz off. Rule: on a standby
   request FINE runs again with b and d held; a relock run with drift between FINE and
   standby. Status: not built yet (logic, model).
4. **The preset cannot recharge C1 through R in time.** Held for the plan (0.4 µs time
   constant, 1.9 µs to 5 mV from 0.6 V off). Fixed in the circuit: the preset's
   transmission gates drive C1's node and vctrl together from the ladder. Run: the
   `lpf` bench starts both 0.6 V below the level of f = 32 and times the settle to
   5 mV; a project row (lpf_preset) in the sign-off configuration holds it at 500 ns. Figure:
   LPF_FIGURE. Not built yet: STANDBY keeping pre on and the ladder powered (logic),
   and a relock run starting from a long standby's C1 (model).
5. **No bench includes the blocks' turn-on.** Held for the plan: every transistor bench
   starts from an operating point near lock. Status: not built yet (model); the bias's
   start was measured (35 to 50 ns over corners, power bench's own check), the others
   are not.
