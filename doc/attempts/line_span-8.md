# line_span, attempt 8: a CML line of 16 stages with two MIM units a stage

What was tried: an R·C-set CML chain (NMOS pairs with rppd loads of 1.86 to 2.0 kΩ, 200 µA
a stage mirrored from the constant-gm bias) with binary-weighted switched MIM units of
2.43 to 3.1 µm, two units a stage, grouped by bit or interleaved, with and without
degenerated tails.

Figure: tt span 282.11 ps, largest step 20.40 ps (a1); tt code 26 does not toggle (b1);
tt span 272.21 ps, largest step 18.46 ps, and slow code 29 does not toggle (k1); with
degeneration the swing at slow falls to 0.07 V at code 31 (k2). A stage near ωRC ≈ 1
gains too little at 3.2 GHz once it carries two units.

Run: cell bench on trial netlists from a scratch generator, `SIGNOFF_DIR=build/h12/RUN
CORNER=... python3 build/h12/run_dly.py ...` (run folders build/h12/{a1_tt, b1_tt,
b1s_tt, b1s_slow, k1_tt, k1_slow, k2_slow, k2s_slow}); not committed.
