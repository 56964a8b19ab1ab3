* Hand-written div_cml extraction with an unreadable value on master_n
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
C0 master_p vss 10f
C1 master_n vss 1O.5f
C2 out_p vss 12f
C3 out_n vss 12f
.ends div_cml
