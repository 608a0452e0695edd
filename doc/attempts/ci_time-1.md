# ci_time, attempt 1: every bench its own runs, shorter sweeps, eight jobs

What was tried: the run memo removed, so every bench runs its own simulations (design
review R29), and the time won back with shorter sweeps: the tank started by the .ic
kick, readings over an even number of periods, code chains that only turn bits on, two
ngspice runs side by side in bank and inj. `signoff run -j 8` for the loop's
configuration, beside the drawn sampler's.

Figure: 120 minutes on 8 cores against 60: 73 for the benches, 43 for the faults after
them. Under that load, a corner: bank 12 to 13, inj 11 to 15, spur 12 to 18 (each
mismatch sample 11 to 14), power 10 to 11, loop 30 to 42, loop_tran 35 to 39, sspd 14
to 15 minutes. signoff starts the benches in the order of the locked rows, so the
transistor-cycle bench, the longest, waited 35 minutes for a slot; the filter fault
reran the loop bench at every corner, two at a time.

Run: `.ci/run` on a clean clone of 3b487cf.
