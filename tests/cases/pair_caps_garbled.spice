* a pair whose parasitic has no readable value
.subckt pair_garbled ga gb da db s vss
X0 s ga da vss sg13_hv_nmos w=10u l=0.6u
C0 da ga 4.5q
.ends pair_garbled
