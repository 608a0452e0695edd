# flow_drc, attempt 1: the stock flow at 40 % core utilization, no metal fill

What was tried: the logic through the stock OpenROAD flow (platform ihp-sg13g2, CORNERS
slow and fast, fill cells without decap cells) at 40 % core utilization, the routing
tracks on the cells' grid, and the kit's KLayout deck (`run_drc.py` with its main,
density and extra rules) on the final GDS.

Figure: 8 errors, each a global density marker over the whole die (531.25 µm square):
Activ 26.5 %, Metal1 to Metal5 21.8, 8.5, 7.8, 1.5 and 0.9 % against 35 %, TopMetal1
and TopMetal2 9.0 and 9.1 % against 25 %. No other rule was broken; the router ended
with 0 violations.

Run: the flow bench of 2ded4c5 (`benches/flow.py`, 4 cores).
