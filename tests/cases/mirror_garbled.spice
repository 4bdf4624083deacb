* cascode_mirror netlist with a damaged device line
.subckt cascode_mirror iin out gc vss
XM1 x1 iin vss vss sg13_hv_nmos w=5u l=1u ng=1 m=4
XM2 x2 iin vss vss sg13_hv_nm@s w=5u l=1u ng=1 m=
XM3 iin gc x1 vss sg13_hv_nmos w=5u l=1u ng=1 m=4
XM4 out gc x2 vss sg13_hv_nmos w=5u l=1u ng=1 m=56
.ends
