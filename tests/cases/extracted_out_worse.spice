* Hand-written div_cml extraction where the output pair is the worse one:
* master_p 10.1, master_n 10, out_p 12, out_n 13.2 (fF)
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
C0 master_p vss 10.1f
C1 master_n vss 10f
C2 out_p vss 12f
C3 out_n vss 0.0132p
.ends div_cml
