* Centre-tapped tank coil, pi model
.subckt coil tank_p tank_n tap vss

* 1.6 nH differential
* The halves are left uncoupled because with a K element ngspice starts every
* tran after the first in a control block from a wrong operating point.
L1 tank_p half_p 0.8n
L2 half_n tank_n 0.8n

* winding loss for Q about 12 before the substrate
R1 half_p tap 1.68
R2 tap half_n 1.68

* oxide capacitance and substrate loss at each end
C1 tank_p substrate_p 40f
R3 substrate_p vss 300
C2 tank_n substrate_n 40f
R4 substrate_n vss 300

.ends coil
