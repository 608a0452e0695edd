# ci_time, attempt 3: fewer bank points, every bench at once

What was tried: the loop bench's bank table from seven codes by the bank law and its
gain at every 8th code (12 points instead of 41, in the loop, the transistor-cycle and
the filter fault's runs alike), no drift runs in the transistor-cycle bench, and every
bench and corner of each configuration started at once (`signoff run -j 32`), with
time-outs that allow for it, so that the transistor-cycle bench no longer waits for a
slot.

Figure: 98 minutes against 60: 80 for the benches, 18 for the faults after them, the
sampler's configuration beside them (SIGNOFF OPEN and SIGNOFF PASS). The benches used
478 CPU-minutes besides the sampler's bench, 60 minutes on 8 cores with no core idle, so
no order of the runs brings CI to 60 minutes: a corner, bank 12 to 13, inj 10 to 16,
spur 10 to 18 (each mismatch sample 11), power 13 to 18, loop 23 to 32 and loop_tran 54
to 66 CPU-minutes. BAND, CAL and REBAND run 23 times (inj, spur and its five samples,
power, loop, loop_tran and the filter fault's loop bench at every corner) and the
loop's block runs 9 times; with every bench started at once each stretches to several
times its time alone (loop_tran 74 to 80 minutes), and the faults start after the last.
The three runs of `make loop` ran beside this CI.

Run: `.ci/run` on a clean clone of 4c98491.
