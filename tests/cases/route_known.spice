* a shielded pair with known parasitics, in the form Magic's extraction writes
.subckt route_known sa sb vss
C0 sa sb 7.0f
C1 sa vss 15.0f
C2 sa untied_substrate 0.5f
C3 sb vss 16.0f
C4 sb 0 0.25f
C5 untied_substrate vss 20f
C6 sa sa 1f
Rsubstrate untied_substrate 0 1m
.ends route_known
