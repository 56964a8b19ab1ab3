kvco_min, first attempt: coarse-switched boost varactors
========================================================

Three-group copies of the main varactor at 6.4 % of it per coarse weight,
whose wells each coarse bit moves from vdd to vctrl through a transmission
gate, so the lower bands get more varactor. Coarse MIM unit 6.55 um, fixed
tank MIM 18.5 um. vco bench at the slow corner and 125 C, schematic with the
extracted divider, on the MOS fine unit.

Result: Kvco 182 to 211 MHz/V over the bands and window, which meets the row,
with coarse steps of -94.5 and -65.8 MHz and 48.8 % overlap. The varactor
load on vctrl rose to 1139 fF, over the whole 1.0 pF that the loop budget
gives C2, so phase margin would fall below the plan's, and the change was
not kept.
