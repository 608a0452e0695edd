# line_span, attempt 9: a CML line of 31 stages at 100 µA a stage

What was tried: 31 stages of one unit each at 100 µA, loads of about 3.9 kΩ, units of
1.75 to 2.1 µm, with and without degeneration.

Figure: tt code 24 and slow code 16 do not toggle (c1); degenerated, the swing falls to
5 mV at slow and the tt code-1 reference fails (d1); tt span 285.99 ps, largest step
18.03 ps, not monotonic, and slow code 24 does not toggle (g1).

Run: cell bench on trial netlists (run folders build/h12/{c1_tt, c1_slow, c1s_tt,
c1s_slow, d1_tt, d1_slow, g1_tt, g1_slow}); not committed.
