* a shielded pair whose capacitor value is unreadable
.subckt route_garbled sa sb vss
C0 sa sb seven
.ends route_garbled
