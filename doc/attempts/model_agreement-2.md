# model_agreement, attempt 2: the transistor runs started at the loop's lock place

What was tried: the cause of attempt 1's gap was read from a diagnostic pair of
ten-cycle runs at tt with vctrl saved (scratch script, build/me/diag): the unstepped
run was not in lock (its sample fell on the tank's zero crossing, not where the pump
gives no charge, so it drifted −31 ps and pumped about 5 mV a cycle), and the model's
gain at the lock level was 12 % low (132 against 150.8 MHz/V read from the transistor
runs' phase and vctrl), because its injection shape had points 150 mV apart where the
slope peaks near 0.6 V. Two bench changes followed: the injection shape is swept 50 mV
apart from 0.45 to 0.75 V, and the ten transistor cycles start with REF placed where the
model's detector and pump give no charge (the model's lock place).

Figure: step_agree_pct 12.1 (tt), 13.6 (slow), 21.5 (fast) against 20; the unstepped
runs drift 11.0 / 9.1 / 3.4 ps (were −31.2 / −32.0 / −24.3). The model's Kvco at lock
is now 147.8 MHz/V at tt (was 136). At fast the loop rings (phase margin 34.4° with the
finer shape) and the transistor response peaks at 36 ps in cycle 5.

Run: `SIGNOFF_DIR=... CORNER=tt|slow|fast python3 benches/loop.py --tran` on a clone of
commit f57f157 with the two changes of commit e03133d (run folders
outside the repository).

In the sign-off run of commit 684a925 (CI, with the div2 of 77297d9) the same benches
gave 12.0 / 13.1 / 23.5 % with drifts of 11.1 / 9.0 / 3.1 ps; fast stays open.
