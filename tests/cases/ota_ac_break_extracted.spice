* ota, extracted by Magic, cut down to the lines that the net break reads
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
X0 fold_a gpa outn vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=10u l=0.45u pre_layout=0
X1 outn gpa fold_a vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=10u l=0.45u pre_layout=0
X2 fold_b gpb outp vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=10u l=0.45u pre_layout=0
X3 outn gna sink_a vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=5u l=0.6u pre_layout=0
X4 sink_b gnb outp vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=5u l=0.6u pre_layout=0
X5 gpa bias_pa vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.45u pre_layout=0
X6 vdd clamp_na gna vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=1u l=0.45u pre_layout=0
X7 gnb bias_nb vdd vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=2u l=0.45u pre_layout=0
X8 gpb bias_pb vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.45u pre_layout=0
Cw0 gpa vss 1.2e-15
Cw1 gna gnb 3.1e-16
.ends ota
