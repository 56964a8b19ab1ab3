kvco_min, third attempt: the boost bank scaled to hold the vctrl load
======================================================================

The first attempt's coarse-switched boost, with every varactor and coupling
MIM scaled by 0.72 so the load on vctrl stays near the present one, and the
fixed tank MIM at 19.87 um. vco bench at the slow corner and 125 C,
schematic with the extracted divider, on the MOS fine unit.

Result: Kvco 131.4 to 151.9 MHz/V, nearly flat over the bands but 23 % short
of 170, with 304 to 824 fF on vctrl, 31.4 % overlap and the top of the range
at 4.107 GHz. Reaching 170 MHz/V this way needs about 1.3 times the
varactor, about 1.24 pF on vctrl against the 1.0 pF C2.
