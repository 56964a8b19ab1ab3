half_duty_cycle, first attempt: plain two-stage buffer
=====================================================

halfbuf as first drawn: a 4 um by 0.15 um input pair on div2 (6.2 fF a side
with a differential drive at 2 GHz), 0.8 mA and 940 Ohm in the first stage,
2.4 mA and 350 Ohm into the converter. Buffer bench (`signoff sim
signoff/haytank.toml buffer`) at the typical corner, 20 mismatch samples,
schematic.

Result: half-rate duty 48.14 to 53.88 %, four samples over 52 %, against
49.70 to 50.37 % at the main output in the same runs. The nominal run reads
50.01 %.

We split each sample's duty into three crossings: div2 itself (the first
divider stage, before halfbuf), halfbuf's first stage and its output. div2
alone spreads with a sigma of 0.59 points, halfbuf's first stage brings it
to about 0.95 and the output to about 1.4. A DC run of 30 halfbuf copies
gives an input-referred offset sigma of 10.1 mV at a DC gain of 3.1. div2's
differential edge is only about 4 V/ns, because the divider's 880 Ohm loads
drive 110 to 130 fF, so each millivolt of offset moves the duty by about
0.1 point. The pair's own mismatch (8.1 mV sigma for a 4 by 0.15 um pair,
from 40 diode-connected pairs) is the largest part.
