# ci_time, attempt 2: twelve jobs, one refit, three transients side by side

What was tried: one refit of the loop bench instead of two, the relock run dropped from
the transistor-cycle bench, three transients side by side in the loop bench, and
`signoff run -j 12` for each configuration, both configurations at once.

Figure: 96 minutes (5748 s) against 60, and SIGNOFF FAIL for the drawn sampler: some
thirty ngspice runs on 8 cores stretched every bench (bank 20 to 21, inj 19 to 23, spur
24 to 32, each mismatch sample 19 to 20, power 17 to 20, loop 35 to 47, loop_tran 36 to
40 minutes a corner), and the sspd bench passed its 20-minute time-out at every corner.
The bench time of CPU did not fall: the loop bench still measured all 32 bank codes and
every 4th gain (41 points), in the loop, the transistor-cycle and the filter fault's
runs alike.

Run: the landing CI of c4c97c5.
