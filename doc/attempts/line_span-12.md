# line_span, attempt 12: a starved CML line with a polarity swap (not in the product yet)

What was tried: eight CML cells with rppd loads after a swap cell (d4 steers the tail
between a straight and a crossed pair on one load, so the swap is half a period for the
fundamental); a starved cell switches a second rppd into its load and cuts part of its
tail, so its delay follows R·C while its swing holds. The bits starve binary groups of
cells (d3 four cells, d2 two, d1 one at two steps, d0 one at one step), so no decoder
sits in the signal path. A mirror amplifier, two AC-coupled class-AB stages, two
restoring inverters and a splitter give op/on at rail level; every tail mirrors the
bias pin, which en cuts. 140 devices, at most 2.86 mA. With it the injector was redrawn
as one pair behind a CML select and an rppd replica V-to-I with the gain code g.

Figure: cell bench, loaded by a select pair, span from code 1 to 31 334.29 / 329.63 /
336.49 ps (tt / slow / fast), codes 0 to 15 swapped 191.82 / 188.46 / 194.13 ps, steps
8.62 to 16.03 / 4.65 to 20.68 / 8.90 to 15.78 ps, swap 156.11 / 156.04 / 156.02 ps,
smallest swing 0.260 / 0.241 / 0.233 V a side, 2.25 / 2.01 / 2.45 mA. At the crossings
322.20 (ff, 1.14 V, 85 °C), 325.61 (ss with bcs passives) and 340.67 ps (ff with wcs
passives); at ss, 1.14 V and −40 °C the line does not toggle (swing about 0.15 V a
side). In the oscillator assembly line_span_ps read 329.23 ps at tt (largest step 24.13
ps with the injection bench's settling of the first injector), and with the benches'
settling for the new injector 326.62 ps at tt and 359.51 ps at fast (largest step 16.39
and 35.15 ps); at slow the line gave one output edge at d = 1 and no figure.

Run: cell bench `CORNER=... python3 benches/dly.py` on commit 0dfde63 (run folders
build/dly/CORNER and build/crossings/*/dly); injection bench `CORNER=tt python3
benches/inj.py` on a clone of c241a9e merged with c2548d7 and the benches of a development
branch that did not land, and `CORNER=... python3 benches/inj.py` on a clone of e34ae68 (CAL
at f = 40).

Not taken into the product in this round: besides the crossing where the line stops, at
CAL's reading level (the ladder's top, about 3 mA of injection) several line codes pull
the tank unstably, so CAL and GAIN picked unusable codes (doc/failures.md, section
Injection path); the branch carries the line, the injector, GAIN and the benches' new
rules until those are solved.
