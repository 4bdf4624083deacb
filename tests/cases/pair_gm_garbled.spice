* input_pair netlist with a damaged device line
.subckt input_pair ga gb da db s vss
XMA da ga s vss sg13_hv_nmos w=10u l=0.6u ng=1 m=12
XMB db gb s vss sg13_hv_nm@s w=1%u l=0.6u ng=1 m=
XMD s vss s vss sg13_hv_nmos w=10u l=0.6u ng=1 m=2
.ends
