# phase_margin, attempt 2: a replica-loop V-to-I that starts in nanoseconds

What was tried: as bandwidth attempt 3.

Figure: pm_deg 63.4 / 61.9 / 50.0 (tt / slow / fast); at fast the bandwidth is 10.7 MHz
because CAL keeps d = 1 there, whose gain is three times that of d = 0.

Run: as bandwidth attempt 3.
