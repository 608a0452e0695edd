# flow_drc, attempt 3: the project's own metal fill rules

What was tried: the platform's fill rules replaced by the project's own
(`flow/fill.json`): squares down to 2 µm, 0.6 µm apart and 0.42 µm from wires, as the
kit's filler rules allow.

Figure: 4 errors, all global density minima: Activ 29.6 %, Metal1 26.7 %, Metal2 22.5 %
and Metal3 25.1 % against 35 %; Metal4 and Metal5 reach 48.6 and 55.1 %. Activ comes
from the cells alone, because the flow has no Activ fill; Metal1 is taken by the cells
and rails, so the flow places no Metal1 fill; Metal2 and Metal3 carry most of the
routing and leave few 2 µm holes. The kit's `filler.py`, run once in KLayout's batch mode
on the final GDS, added no shape.

Run: `signoff sim signoff/apasilo.toml flow` on e4b2136 (2 cores, 20.2 minutes).
