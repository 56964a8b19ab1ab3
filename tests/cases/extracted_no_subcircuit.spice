* Hand-written extraction of the bias cell alone, with no div_cml
.subckt cml_bias ibias nbias1 nbias2 vdd vss
C0 master_p vss 10f
C1 master_n vss 10f
C2 out_p vss 12f
C3 out_n vss 12f
.ends cml_bias
