# line_span, attempt 11: the 31-stage CML line with degenerated tails (not taken)

What was tried: 31 CML stages, each an NMOS pair (4u/0.13u) with rppd loads of about
2.0 kΩ and split tails of 2 × 100 µA with an RC degeneration between them (about 2.3 kΩ
and 120 fF, which brings the low-frequency gain near one), one switched MIM unit a side
a stage (stage k carries bit 4 − trailing zeros of k, so lower-bit stages sit between
d4 stages), and an output stage that copies the injector's bypass driver. Degeneration
sizes from 2.2u to 8u and a 12u capacitor were also tried for the cell bench's code-1
mark at the crossings.

Figure: in the oscillator assembly, line_span_ps 387.84 / 414.34 / 335.11 (tt / slow /
fast), largest step 28.70 / 31.03 / 18.93 ps with two settling cycles a point; CAL keeps
d = 19 at tt, 7 at slow and 1 at fast. Cell bench at tt, slow, fast: span 386.82 /
418.34 / 334.73 ps. At the four crossings the cell bench cannot read its code-1 mark
(the degenerated line shortens a left-out input cycle to about 1.6 periods); read
without the mark the spans are 433.55 (ss, −40 °C), 325.56 (ff, 1.14 V, 85 °C), 331.05
(ss, bcs) and 439.80 ps (ff, wcs), with output swings down to 0.24 and 0.17 V at the
second and third. The line draws 6.9 mA at tt.

Run: injection bench `SIGNOFF_DIR=build/h12/inj_CORNER CORNER=CORNER python3
benches/inj.py` and cell bench `benches/dly.py` (run folders build/h12/f_*) on commit
d9e594b.

In the loop bench with this line (`SIGNOFF_DIR=... CORNER=... python3 benches/loop.py
--tran` on a clone of commit 4ba25f1 with the benches of 25015b6, run folders
outside the repository), the logic's cold start in the model kept
b = 5, d = 8, f = 29 at slow, where the loop locks at vctrl 0.49 V on the flat foot of
the line code's tuning curve (Kvco 39 MHz/V on transistors, 75.5 in the model):
relock_us 5.049 against 2, track_drift_ps 40.65, bw_mhz 2.409 / 5.842 / 13.428 and
pm_deg 64.3 / 58.9 / 43.0 (slow / tt / fast). With the line's 225 transistors every
bench of the assembly ran about 1.5 times longer (injection bench 18.7 against 12.5
minutes at tt, spur 18 minutes a corner), about 78 minutes for a whole CI. The line was
therefore not taken (commit 4e0c179 restores the first cut): relock was met with the
first cut, and the lock point on a line code and the line's size come first.
