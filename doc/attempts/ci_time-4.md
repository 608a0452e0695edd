# ci_time, attempt 4: shorter sweeps and the longest bench first

What was tried: every bench's runs priced by simulated carrier cycles (an open-loop
transient costs about 3.2 s of operating point and 0.72 s a carrier cycle at tt, run
alone) and cut where the settling prints left margin. CAL reads 8 settling and 4
measuring cycles a point in every bench (8 + 8 before; run alone at fast, b = 25, every
gain within 0.15 MHz and every window within CAL's settling limit; 6 + 4 was not). The
loop bench's sweeps start 12 cycles after the kick (24 before) and its bias run stops at
200 ns (400; the mirror inputs read the same settling time at 120, 200 and 400 ns). The
power bench reads one REF cycle of running power (two), ends the wake run at 36.9 ns
(42) and runs the tuning curve's upper points only where FINE reads them. The inj bench
runs the span and the line's 31 codes as one transient (5 runs of 430 cycles became 3 of
418). The transistor-cycle bench runs its settling run beside both ten-cycle runs, and
every other bench runs at nice 10, so that the longest chain of runs is not starved.
Kept out: a coarser time step (40 steps a carrier cycle read the carrier 2.4 MHz lower;
the loop bench at tt outside signoff moved FINE's code from 32 to 33 and took 16.7
CPU-minutes against 17.4, within the spread that the machine's load gives), and
shorter bank runs (3 settling cycles after b0 and b1 saved 7 % of the bank bench's
cycles and added five NOT SETTLED prints at tt). The spur bench's closed run could not
be shortened, because its window still reads the pull-in (pending spur_window).

Figure: 72 minutes against 60: 59 for the benches, 13 for the faults after them, the
sampler's configuration beside them (SIGNOFF OPEN and SIGNOFF PASS, the same 19 of 29
rows met). The transistor-cycle bench ended first (34 to 36 minutes), the others at 48 to
59 minutes. Under that load the benches used 417 CPU-minutes besides the sampler's bench
(478 in attempt 3, with three runs of `make loop` beside it), a corner: bank 11.4 to
12.5, inj 9.0 to 14.3, spur 9.3 to 15.9 (each mismatch sample 10.0 to 10.2), power 10.2
to 14.5, loop 20.0 to 27.6 and loop_tran 47.7 to 58.8 CPU-minutes, against the budgets of
8, 8, 8 (6), 6, 15 and 25. Outside CI at tt, beside other bench runs, the loop bench
took 17.4 CPU-minutes on 1dd4aa7 against 21.6 on b938ec4, every figure within 0.03 µs and
0.004 MHz.

Run: `.ci/run` on a clean clone of 8040de1; the loop bench at tt (`make model`) on
1dd4aa7 and b938ec4.
