* Instances a cell that has no file
.subckt area_missing_cell in out vdd vss
xabsent in out vdd vss area_absent
.ends area_missing_cell
