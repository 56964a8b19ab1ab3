kvco_min, second attempt: mid varactor group biased higher
==========================================================

The mid varactor group's gate bias was raised from 0.63 to 0.66 of vdd to
fill the gain dip between the mid and top groups. vco bench at the slow
corner and 125 C, schematic with the extracted divider, on the MOS fine
unit.

Result: Kvco 132.4 to 220.2 MHz/V, with 425 to 808 fF on vctrl. The least
gain stays 22 % short of 170 MHz/V, because the dip is not what sets it: the
lowest band's gain is set by its frequency, Kvco growing as f cubed.
