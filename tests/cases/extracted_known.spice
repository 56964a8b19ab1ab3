* Hand-written div_cml extraction with known sums (fF): master_p 11.5,
* master_n 12.5, out_p 13.4, out_n 13.6
.subckt cml_bias ibias nbias1 nbias2 vdd vss
C0 master_p vss 100f
.ends

.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
X0 master_n out_n master_track vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 as=3.48 pd=17.16 ps=25.74 w=16 l=0.15
XC0 clk_p clock_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 master_p vss 10f
C1 master_n vss 10.5f
C2 master_p master_n 0.5f
C3 master_p out_p 1fF
C4 out_p vss 0.012p
C5 out_n vss 12000a
Cw6 out_n master_n 1.5e-15
C7 out_p clock_p 0.4f **FLOATING
C8 out_n
+ vdd 0.1f
C9 clock_p vss 3f
.ends div_cml
