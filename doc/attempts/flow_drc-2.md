# flow_drc, attempt 2: a denser floorplan with the platform's metal fill

What was tried: 60 % core utilization with a placement density of 0.7 (die 440.185 µm
square) and the platform's metal fill (`USE_FILL = 1`, squares of 2 × 5 µm, 1 µm from
any wire).

Figure: 6 errors, all global density minima: Activ 29.6 %, Metal1 to Metal5 26.7, 15.2,
16.6, 26.6 and 32.0 % against 35 %. TopMetal1 and TopMetal2 met (35.4 and 34.7 %).

Run: `signoff sim signoff/apasilo.toml flow` on 4118a19.
