* two-capacitor array for the capacitor read-out tests, written in the form Magic extracts
.subckt pair_array cs_ap_top cs_ap_bot
+ ch_ap_top ch_ap_bot vss
X0 cs_ap_top cs_ap_bot cap_cmim l=10u w=10u
X1 ch_ap_top ch_ap_bot cap_cmim l=20u w=10u
X2 ch_ap_top ch_ap_bot cap_cmim l=20u w=10u
X3 vss vss cap_cmim l=10u w=10u
X4 ch_ap_top vss cap_cmim l=2u w=2u
Cw0 cs_ap_bot cs_ap_top 2f
Cw1 cs_ap_top vss 1.5f
Cw2 ch_ap_top cs_ap_top 0.7f
Cw3 cs_ap_top untied_substrate 5e-16
Cw4 ch_ap_bot untied_substrate 3.0e-15
Cw5 ch_ap_top vss 0.4f
Cw6 untied_substrate ch_ap_top 2.5e-16
Cw7 ch_ap_top cs_ap_bot 0.1f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair_array
