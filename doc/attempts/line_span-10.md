# line_span, attempt 10: a CML line of 31 stages at 200 µA without degeneration

What was tried: 31 stages at 200 µA, 2.0 kΩ loads, units of 2.43 to 2.6 µm; then a weak
turn-on of the unit switches, a decoupling capacitor on the tail gates and leaks on the
units' bottom plates.

Figure: span / largest step tt 311.59 / 13.82 ps, fast 269.04 / 9.65 ps, slow 352.11 /
29.29 ps and not monotonic (e2); slow 348.77 / 23.64 ps (j1); with the leaks slow
285.15 / 19.40 ps (e4); fast 308.36 ps with slow code 28 not toggling (i1); slow
395.97 / 32.28 ps, and with longer slots the output sticks at codes 29 to 31 (m1). The
chain's gain was about 2.7 at low frequency against 1.3 to 1.4 at the carrier, so duty
errors and the units' switching kicks grew along it.

Run: cell bench on trial netlists (run folders build/h12/{e2_tt, e2_fast, e2_slow, e3_slow,
e4_slow, i1_fast, i1_slow, j1_slow, j2_slow, j1L_slow, j1L_sc, m1_slow, m2_slow, m1L_slow,
m1L_fast}); not committed.
