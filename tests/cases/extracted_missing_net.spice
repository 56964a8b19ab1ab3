* Hand-written div_cml extraction with no capacitor on out_n
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
X0 out_n out_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
C0 master_p vss 10f
C1 master_n vss 10f
C2 out_p vss 12f
.ends div_cml
