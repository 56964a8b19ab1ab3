half_duty_cycle, third attempt: the largest input pair under 12 fF
=================================================================

The input pair's area was raised as far as the 12 fF load on div2 allows,
and the other stages varied around it. Buffer bench at the typical corner,
20 mismatch samples, schematic, one change at a time. Input capacitance is
per side with a differential drive at 2 GHz and half_en high.

| Change | Input (fF) | Half-rate duty (%) |
|---|---|---|
| pair 4 by 0.15 um (first attempt) | 6.2 | 48.14 to 53.88 |
| pair 4 by 0.3 um | | 48.05 to 53.39 |
| pair 3 by 0.5 um | | 47.46 to 53.95 |
| pair 6 by 0.25 um | | 48.28 to 52.78 |
| pair 6 by 0.2 um | 11.2 | 48.42 to 52.91 |
| pair 6 by 0.2 um, output pair 48 um | 11.2 | 48.27 to 53.28 |
| pair 5 by 0.2 um (kept) | 9.2 | 48.39 to 53.17 |

The kept pair reads 47.36 to 55.36 % at the slow corner (eight samples
outside) and 48.97 to 51.90 % at the fast corner (all inside). A pair
wider than 6 um at 0.15 um costs 13 fF or more, because its gate-source
capacitance, not its Miller share, sets the load. Overlap devices that
cancel the Miller share left the load where it was and lowered the gain.
Ideal first-stage loads, run only to find the cause, changed the spread by
0.04 point, so the loads' mismatch is not what sets it.

The half-rate output cannot hold 48 to 52 % in every sample with this
architecture. div2 alone spreads with a sigma of 0.59 points (the divider's
880 Ohm loads mismatch by 2.4 % sigma), which over 60 samples reaches about
1.4 points by itself, and a pair within 12 fF adds at least 0.6 points of
sigma at div2's 4 V/ns edge. Meeting the rows needs either a faster, better
matched divider stage or a duty-correcting loop with its own longer bench.
