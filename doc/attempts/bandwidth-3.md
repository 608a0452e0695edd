# bandwidth, attempt 3: a replica-loop V-to-I that starts in nanoseconds

What was tried: the replica loop of attempt 2 re-sized so that it settles within the
loop bench's windows: 200 µA in each input pair of the amplifier, compensation from the
gate to vdd with a series resistor, pass device and copy 80u/0.3u with about 2.6 kΩ of
replica rppd, a drain resistor of 0.4 × R in series with the copy so that its Vds follows
the pass device's, an 8-to-1 mirror into gate-switched 192u/0.2u tails, and no fixed
offset (the tails follow vctrl from 0 V). Tail slope within ±13 % over vctrl 0.35 to
0.85 V and the three corners once the rppd's own spread is taken out; start from en 6.6
to 9.3 ns; every sweep of the loop bench settled.

Figure: bw_mhz 2.196 / 1.369 / 10.742 (tt / slow / fast), crossover 1.466 / 0.933 /
5.685 MHz, K_PD·Kvco 3.776 / 2.107 / 18.274. The spread is still 8.7-fold because CAL
keeps d = 0 at tt and slow but d = 1 at fast, where the first-cut line's code 1 gives
three times the gain of d = 0 (136.5 against 45.7 MHz): the injection phase, not the
tail, sets the spread. relock_us rose to 2.136 (tt) and 2.913 (slow) against 2 µs, so
the cell was not taken.

Run: loop bench on a clone of commit 262baa3 with the re-sized injector
(`SIGNOFF_DIR=build/h13/loop_CORNER CORNER=CORNER python3 benches/loop.py`, run folders
build/h13/loop_tt, loop_slow, loop_fast); cell decks in build/h13 (scratch scripts, not
committed).
