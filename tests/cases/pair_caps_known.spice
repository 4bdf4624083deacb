* an input pair with known parasitics, in the form Magic's extraction writes
.subckt pair_known ga gb da db s vss
X0 s ga da vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X1 s gb db vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
C0 da ga 4.5f
C1 da gb 0.6f
C2 db ga 0.7f
C3 db gb 4.4f
C4 ga gb 0.75f
C5 ga vss 9.0f
C6 gb vss 8.5e-15
C7 ga untied_substrate 0.05f
C8 gb s 4.4f
C9 ga s 4.5f
C10 ga ga 1f
C11 da s 19f
.ends pair_known
