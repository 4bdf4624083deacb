* a pair with an element that the read-out does not know
.subckt pair_foreign ga gb da db s vss
X0 s ga da vss sg13_hv_nmos w=10u l=0.6u
L0 ga gb 1n
.ends pair_foreign
