* Two drawn blocks and one estimated block that nests two more leaves
.subckt area_ip a b vdd vss
xleft a middle vdd vss area_leaf
xright middle b vdd vss area_leaf
xcells a b vdd vss area_standard
xrest a b vdd vss area_top
.ends area_ip
