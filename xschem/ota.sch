v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota  fully differential gain-boosted folded cascode, boosters, clamps and bias} 0 -360 0 0 0.6 0.6 {}
T {ports} 0 -120 0 0 0.5 0.5 {}
T {input pair and tail} 420 -140 0 0 0.5 0.5 {}
T {top sources and PMOS cascodes} 1560 -140 0 0 0.5 0.5 {}
T {NMOS cascodes and split sinks} 1260 420 0 0 0.5 0.5 {}
T {booster of PMOS cascode pc_a with clamps} 60 1140 0 0 0.5 0.5 {}
T {booster of PMOS cascode pc_b with clamps} 1860 1140 0 0 0.5 0.5 {}
T {booster of NMOS cascode nc_a with clamps} 60 1980 0 0 0.5 0.5 {}
T {booster of NMOS cascode nc_b with clamps} 1860 1980 0 0 0.5 0.5 {}
T {reference and bias lines} 60 2860 0 0 0.5 0.5 {}
T {top-source replica} 2160 2860 0 0 0.5 0.5 {}
T {PMOS-side resistor string and replicas} 60 3920 0 0 0.5 0.5 {}
T {NMOS-side resistor string and replicas} 2160 3920 0 0 0.5 0.5 {}
N 500 0 540 0 {lab=inp}
N 580 0 620 0 {lab=vss}
N 580 -60 580 -30 {lab=fa}
N 580 30 580 60 {lab=tail}
N 880 0 920 0 {lab=inn}
N 800 0 840 0 {lab=vss}
N 840 -60 840 -30 {lab=fb}
N 840 30 840 60 {lab=tail}
N 650 180 690 180 {lab=vbtc}
N 730 180 770 180 {lab=vss}
N 730 120 730 150 {lab=tail}
N 730 210 730 240 {lab=tx}
N 650 360 690 360 {lab=ibias}
N 730 360 770 360 {lab=vss}
N 730 300 730 330 {lab=tx}
N 730 390 730 420 {lab=vss}
N 1640 0 1680 0 {lab=vbp}
N 1720 0 1760 0 {lab=vdd}
N 1720 -60 1720 -30 {lab=vdd}
N 1720 30 1720 60 {lab=fa}
N 1640 180 1680 180 {lab=gpa}
N 1720 180 1760 180 {lab=vdd}
N 1720 120 1720 150 {lab=fa}
N 1720 210 1720 240 {lab=outn}
N 2020 0 2060 0 {lab=vbp}
N 1940 0 1980 0 {lab=vdd}
N 1980 -60 1980 -30 {lab=vdd}
N 1980 30 1980 60 {lab=fb}
N 2020 180 2060 180 {lab=gpb}
N 1940 180 1980 180 {lab=vdd}
N 1980 120 1980 150 {lab=fb}
N 1980 210 1980 240 {lab=outp}
N 1640 560 1680 560 {lab=gna}
N 1720 560 1760 560 {lab=vss}
N 1720 500 1720 530 {lab=outn}
N 1720 590 1720 620 {lab=sa}
N 1640 740 1680 740 {lab=ibias}
N 1720 740 1760 740 {lab=vss}
N 1720 680 1720 710 {lab=sa}
N 1720 770 1720 800 {lab=vss}
N 1340 740 1380 740 {lab=cmc}
N 1420 740 1460 740 {lab=vss}
N 1420 680 1420 710 {lab=sa}
N 1420 770 1420 800 {lab=vss}
N 2020 560 2060 560 {lab=gnb}
N 1940 560 1980 560 {lab=vss}
N 1980 500 1980 530 {lab=outp}
N 1980 590 1980 620 {lab=sb}
N 2020 740 2060 740 {lab=ibias}
N 1940 740 1980 740 {lab=vss}
N 1980 680 1980 710 {lab=sb}
N 1980 770 1980 800 {lab=vss}
N 2320 740 2360 740 {lab=cmc}
N 2240 740 2280 740 {lab=vss}
N 2280 680 2280 710 {lab=sb}
N 2280 770 2280 800 {lab=vss}
N 740 1280 780 1280 {lab=vbpl}
N 820 1280 860 1280 {lab=vdd}
N 820 1220 820 1250 {lab=vdd}
N 820 1310 820 1340 {lab=bpa_x1}
N 1040 1280 1080 1280 {lab=vbpl}
N 1120 1280 1160 1280 {lab=vdd}
N 1120 1220 1120 1250 {lab=vdd}
N 1120 1310 1120 1340 {lab=bpa_x2}
N 140 1460 180 1460 {lab=vrefp}
N 220 1460 260 1460 {lab=vss}
N 220 1400 220 1430 {lab=bpa_x1}
N 220 1490 220 1520 {lab=bpa_t}
N 520 1460 560 1460 {lab=fa}
N 440 1460 480 1460 {lab=vss}
N 480 1400 480 1430 {lab=bpa_x2}
N 480 1490 480 1520 {lab=bpa_t}
N 740 1460 780 1460 {lab=vbcp}
N 820 1460 860 1460 {lab=vdd}
N 820 1400 820 1430 {lab=bpa_x1}
N 820 1490 820 1520 {lab=bpa_y1}
N 1040 1460 1080 1460 {lab=vbcp}
N 1120 1460 1160 1460 {lab=vdd}
N 1120 1400 1120 1430 {lab=bpa_x2}
N 1120 1490 1120 1520 {lab=gpa}
N 290 1640 330 1640 {lab=ibias}
N 370 1640 410 1640 {lab=vss}
N 370 1580 370 1610 {lab=bpa_t}
N 370 1670 370 1700 {lab=vss}
N 740 1640 780 1640 {lab=bpa_y1}
N 820 1640 860 1640 {lab=vss}
N 820 1580 820 1610 {lab=bpa_y1}
N 820 1670 820 1700 {lab=vss}
N 1040 1640 1080 1640 {lab=bpa_y1}
N 1120 1640 1160 1640 {lab=vss}
N 1120 1580 1120 1610 {lab=gpa}
N 1120 1670 1120 1700 {lab=vss}
N 1440 1370 1480 1370 {lab=vcup}
N 1520 1370 1560 1370 {lab=vdd}
N 1520 1310 1520 1340 {lab=gpa}
N 1520 1400 1520 1430 {lab=vss}
N 1440 1550 1480 1550 {lab=vclp}
N 1520 1550 1560 1550 {lab=vss}
N 1520 1490 1520 1520 {lab=vdd}
N 1520 1580 1520 1610 {lab=gpa}
N 2540 1280 2580 1280 {lab=vbpl}
N 2620 1280 2660 1280 {lab=vdd}
N 2620 1220 2620 1250 {lab=vdd}
N 2620 1310 2620 1340 {lab=bpb_x1}
N 2840 1280 2880 1280 {lab=vbpl}
N 2920 1280 2960 1280 {lab=vdd}
N 2920 1220 2920 1250 {lab=vdd}
N 2920 1310 2920 1340 {lab=bpb_x2}
N 1940 1460 1980 1460 {lab=vrefp}
N 2020 1460 2060 1460 {lab=vss}
N 2020 1400 2020 1430 {lab=bpb_x1}
N 2020 1490 2020 1520 {lab=bpb_t}
N 2320 1460 2360 1460 {lab=fb}
N 2240 1460 2280 1460 {lab=vss}
N 2280 1400 2280 1430 {lab=bpb_x2}
N 2280 1490 2280 1520 {lab=bpb_t}
N 2540 1460 2580 1460 {lab=vbcp}
N 2620 1460 2660 1460 {lab=vdd}
N 2620 1400 2620 1430 {lab=bpb_x1}
N 2620 1490 2620 1520 {lab=bpb_y1}
N 2840 1460 2880 1460 {lab=vbcp}
N 2920 1460 2960 1460 {lab=vdd}
N 2920 1400 2920 1430 {lab=bpb_x2}
N 2920 1490 2920 1520 {lab=gpb}
N 2090 1640 2130 1640 {lab=ibias}
N 2170 1640 2210 1640 {lab=vss}
N 2170 1580 2170 1610 {lab=bpb_t}
N 2170 1670 2170 1700 {lab=vss}
N 2540 1640 2580 1640 {lab=bpb_y1}
N 2620 1640 2660 1640 {lab=vss}
N 2620 1580 2620 1610 {lab=bpb_y1}
N 2620 1670 2620 1700 {lab=vss}
N 2840 1640 2880 1640 {lab=bpb_y1}
N 2920 1640 2960 1640 {lab=vss}
N 2920 1580 2920 1610 {lab=gpb}
N 2920 1670 2920 1700 {lab=vss}
N 3240 1370 3280 1370 {lab=vcup}
N 3320 1370 3360 1370 {lab=vdd}
N 3320 1310 3320 1340 {lab=gpb}
N 3320 1400 3320 1430 {lab=vss}
N 3240 1550 3280 1550 {lab=vclp}
N 3320 1550 3360 1550 {lab=vss}
N 3320 1490 3320 1520 {lab=vdd}
N 3320 1580 3320 1610 {lab=gpb}
N 290 2120 330 2120 {lab=vbpl}
N 370 2120 410 2120 {lab=vdd}
N 370 2060 370 2090 {lab=vdd}
N 370 2150 370 2180 {lab=bna_t}
N 740 2120 780 2120 {lab=bna_y1}
N 820 2120 860 2120 {lab=vdd}
N 820 2060 820 2090 {lab=vdd}
N 820 2150 820 2180 {lab=bna_y1}
N 1040 2120 1080 2120 {lab=bna_y1}
N 1120 2120 1160 2120 {lab=vdd}
N 1120 2060 1120 2090 {lab=vdd}
N 1120 2150 1120 2180 {lab=gna}
N 140 2300 180 2300 {lab=vrefn}
N 220 2300 260 2300 {lab=vdd}
N 220 2240 220 2270 {lab=bna_t}
N 220 2330 220 2360 {lab=bna_x1}
N 520 2300 560 2300 {lab=sa}
N 440 2300 480 2300 {lab=vdd}
N 480 2240 480 2270 {lab=bna_t}
N 480 2330 480 2360 {lab=bna_x2}
N 740 2300 780 2300 {lab=vbcn}
N 820 2300 860 2300 {lab=vss}
N 820 2240 820 2270 {lab=bna_y1}
N 820 2330 820 2360 {lab=bna_x1}
N 1040 2300 1080 2300 {lab=vbcn}
N 1120 2300 1160 2300 {lab=vss}
N 1120 2240 1120 2270 {lab=gna}
N 1120 2330 1120 2360 {lab=bna_x2}
N 740 2480 780 2480 {lab=ibias}
N 820 2480 860 2480 {lab=vss}
N 820 2420 820 2450 {lab=bna_x1}
N 820 2510 820 2540 {lab=vss}
N 1040 2480 1080 2480 {lab=ibias}
N 1120 2480 1160 2480 {lab=vss}
N 1120 2420 1120 2450 {lab=bna_x2}
N 1120 2510 1120 2540 {lab=vss}
N 1440 2210 1480 2210 {lab=vcun}
N 1520 2210 1560 2210 {lab=vdd}
N 1520 2150 1520 2180 {lab=gna}
N 1520 2240 1520 2270 {lab=vss}
N 1440 2390 1480 2390 {lab=vcln}
N 1520 2390 1560 2390 {lab=vss}
N 1520 2330 1520 2360 {lab=vdd}
N 1520 2420 1520 2450 {lab=gna}
N 2090 2120 2130 2120 {lab=vbpl}
N 2170 2120 2210 2120 {lab=vdd}
N 2170 2060 2170 2090 {lab=vdd}
N 2170 2150 2170 2180 {lab=bnb_t}
N 2540 2120 2580 2120 {lab=bnb_y1}
N 2620 2120 2660 2120 {lab=vdd}
N 2620 2060 2620 2090 {lab=vdd}
N 2620 2150 2620 2180 {lab=bnb_y1}
N 2840 2120 2880 2120 {lab=bnb_y1}
N 2920 2120 2960 2120 {lab=vdd}
N 2920 2060 2920 2090 {lab=vdd}
N 2920 2150 2920 2180 {lab=gnb}
N 1940 2300 1980 2300 {lab=vrefn}
N 2020 2300 2060 2300 {lab=vdd}
N 2020 2240 2020 2270 {lab=bnb_t}
N 2020 2330 2020 2360 {lab=bnb_x1}
N 2320 2300 2360 2300 {lab=sb}
N 2240 2300 2280 2300 {lab=vdd}
N 2280 2240 2280 2270 {lab=bnb_t}
N 2280 2330 2280 2360 {lab=bnb_x2}
N 2540 2300 2580 2300 {lab=vbcn}
N 2620 2300 2660 2300 {lab=vss}
N 2620 2240 2620 2270 {lab=bnb_y1}
N 2620 2330 2620 2360 {lab=bnb_x1}
N 2840 2300 2880 2300 {lab=vbcn}
N 2920 2300 2960 2300 {lab=vss}
N 2920 2240 2920 2270 {lab=gnb}
N 2920 2330 2920 2360 {lab=bnb_x2}
N 2540 2480 2580 2480 {lab=ibias}
N 2620 2480 2660 2480 {lab=vss}
N 2620 2420 2620 2450 {lab=bnb_x1}
N 2620 2510 2620 2540 {lab=vss}
N 2840 2480 2880 2480 {lab=ibias}
N 2920 2480 2960 2480 {lab=vss}
N 2920 2420 2920 2450 {lab=bnb_x2}
N 2920 2510 2920 2540 {lab=vss}
N 3240 2210 3280 2210 {lab=vcun}
N 3320 2210 3360 2210 {lab=vdd}
N 3320 2150 3320 2180 {lab=gnb}
N 3320 2240 3320 2270 {lab=vss}
N 3240 2390 3280 2390 {lab=vcln}
N 3320 2390 3360 2390 {lab=vss}
N 3320 2330 3320 2360 {lab=vdd}
N 3320 2420 3320 2450 {lab=gnb}
N 140 3360 180 3360 {lab=vbtc}
N 220 3360 260 3360 {lab=vss}
N 220 3300 220 3330 {lab=ibias}
N 220 3390 220 3420 {lab=refx}
N 140 3540 180 3540 {lab=ibias}
N 220 3540 260 3540 {lab=vss}
N 220 3480 220 3510 {lab=refx}
N 220 3570 220 3600 {lab=vss}
N 440 3180 480 3180 {lab=vbpl}
N 520 3180 560 3180 {lab=vdd}
N 520 3120 520 3150 {lab=vdd}
N 520 3210 520 3240 {lab=vbpl}
N 440 3360 480 3360 {lab=vbtc}
N 520 3360 560 3360 {lab=vss}
N 520 3300 520 3330 {lab=vbpl}
N 520 3390 520 3420 {lab=kx_bpl}
N 440 3540 480 3540 {lab=ibias}
N 520 3540 560 3540 {lab=vss}
N 520 3480 520 3510 {lab=kx_bpl}
N 520 3570 520 3600 {lab=vss}
N 740 3360 780 3360 {lab=vbpl}
N 820 3360 860 3360 {lab=vdd}
N 820 3300 820 3330 {lab=vdd}
N 820 3390 820 3420 {lab=vbtc}
N 740 3540 780 3540 {lab=vbtc}
N 820 3540 860 3540 {lab=vss}
N 820 3480 820 3510 {lab=vbtc}
N 820 3570 820 3600 {lab=vss}
N 1040 3180 1080 3180 {lab=vbcp}
N 1120 3180 1160 3180 {lab=vdd}
N 1120 3120 1120 3150 {lab=vdd}
N 1120 3210 1120 3240 {lab=vbcp}
N 1040 3360 1080 3360 {lab=vbtc}
N 1120 3360 1160 3360 {lab=vss}
N 1120 3300 1120 3330 {lab=vbcp}
N 1120 3390 1120 3420 {lab=kx_bcp}
N 1040 3540 1080 3540 {lab=ibias}
N 1120 3540 1160 3540 {lab=vss}
N 1120 3480 1120 3510 {lab=kx_bcp}
N 1120 3570 1120 3600 {lab=vss}
N 1340 3360 1380 3360 {lab=vbpl}
N 1420 3360 1460 3360 {lab=vdd}
N 1420 3300 1420 3330 {lab=vdd}
N 1420 3390 1420 3420 {lab=vbcn}
N 1340 3540 1380 3540 {lab=vbcn}
N 1420 3540 1460 3540 {lab=vss}
N 1420 3480 1420 3510 {lab=vbcn}
N 1420 3570 1420 3600 {lab=vss}
N 1640 3360 1680 3360 {lab=vbpl}
N 1720 3360 1760 3360 {lab=vdd}
N 1720 3300 1720 3330 {lab=vdd}
N 1720 3390 1720 3420 {lab=vbn}
N 1640 3540 1680 3540 {lab=vbn}
N 1720 3540 1760 3540 {lab=vss}
N 1720 3480 1720 3510 {lab=vbn}
N 1720 3570 1720 3600 {lab=vss}
N 2240 3000 2280 3000 {lab=vbp}
N 2320 3000 2360 3000 {lab=vdd}
N 2320 2940 2320 2970 {lab=vdd}
N 2320 3030 2320 3060 {lab=rtp}
N 2240 3180 2280 3180 {lab=grp}
N 2320 3180 2360 3180 {lab=vdd}
N 2320 3120 2320 3150 {lab=rtp}
N 2320 3210 2320 3240 {lab=vbp}
N 2240 3360 2280 3360 {lab=vbtc}
N 2320 3360 2360 3360 {lab=vss}
N 2320 3300 2320 3330 {lab=vbp}
N 2320 3390 2320 3420 {lab=kx_top}
N 2240 3540 2280 3540 {lab=ibias}
N 2320 3540 2360 3540 {lab=vss}
N 2320 3480 2320 3510 {lab=kx_top}
N 2320 3570 2320 3600 {lab=vss}
N 140 4600 180 4600 {lab=grp}
N 220 4600 260 4600 {lab=vdd}
N 220 4540 220 4570 {lab=vrefp}
N 220 4630 220 4660 {lab=grp}
N 140 4780 180 4780 {lab=vbtc}
N 220 4780 260 4780 {lab=vss}
N 220 4720 220 4750 {lab=grp}
N 220 4810 220 4840 {lab=kx_gp}
N 140 4960 180 4960 {lab=ibias}
N 220 4960 260 4960 {lab=vss}
N 220 4900 220 4930 {lab=kx_gp}
N 220 4990 220 5020 {lab=vss}
N 440 4420 480 4420 {lab=gph}
N 520 4420 560 4420 {lab=vdd}
N 520 4360 520 4390 {lab=rph}
N 520 4450 520 4480 {lab=gph}
N 440 4600 480 4600 {lab=vcup}
N 520 4600 560 4600 {lab=vdd}
N 520 4540 520 4570 {lab=gph}
N 520 4630 520 4660 {lab=vcup}
N 440 4780 480 4780 {lab=vbtc}
N 520 4780 560 4780 {lab=vss}
N 520 4720 520 4750 {lab=vcup}
N 520 4810 520 4840 {lab=kx_cup}
N 440 4960 480 4960 {lab=ibias}
N 520 4960 560 4960 {lab=vss}
N 520 4900 520 4930 {lab=kx_cup}
N 520 4990 520 5020 {lab=vss}
N 740 4780 780 4780 {lab=vbpl}
N 820 4780 860 4780 {lab=vdd}
N 820 4720 820 4750 {lab=vdd}
N 820 4810 820 4840 {lab=vclp}
N 740 4960 780 4960 {lab=vclp}
N 820 4960 860 4960 {lab=vss}
N 820 4900 820 4930 {lab=vclp}
N 820 4990 820 5020 {lab=gpl}
N 1100 4000 1100 4030 {lab=vdd}
N 1100 4090 1100 4120 {lab=rph}
N 1100 4180 1100 4210 {lab=rph}
N 1100 4270 1100 4300 {lab=vrefp}
N 1100 4360 1100 4390 {lab=vrefp}
N 1100 4450 1100 4480 {lab=rpl}
N 1040 4600 1080 4600 {lab=gpl}
N 1120 4600 1160 4600 {lab=vdd}
N 1120 4540 1120 4570 {lab=rpl}
N 1120 4630 1120 4660 {lab=gpl}
N 1040 4780 1080 4780 {lab=vbtc}
N 1120 4780 1160 4780 {lab=vss}
N 1120 4720 1120 4750 {lab=gpl}
N 1120 4810 1120 4840 {lab=kx_gpl}
N 1040 4960 1080 4960 {lab=ibias}
N 1120 4960 1160 4960 {lab=vss}
N 1120 4900 1120 4930 {lab=kx_gpl}
N 1120 4990 1120 5020 {lab=vss}
N 2240 4780 2280 4780 {lab=vbpl}
N 2320 4780 2360 4780 {lab=vdd}
N 2320 4720 2320 4750 {lab=vdd}
N 2320 4810 2320 4840 {lab=grn}
N 2240 4960 2280 4960 {lab=grn}
N 2320 4960 2360 4960 {lab=vss}
N 2320 4900 2320 4930 {lab=grn}
N 2320 4990 2320 5020 {lab=vrefn}
N 2540 4600 2580 4600 {lab=vcun}
N 2620 4600 2660 4600 {lab=vdd}
N 2620 4540 2620 4570 {lab=gnh}
N 2620 4630 2620 4660 {lab=vcun}
N 2540 4780 2580 4780 {lab=vbtc}
N 2620 4780 2660 4780 {lab=vss}
N 2620 4720 2620 4750 {lab=vcun}
N 2620 4810 2620 4840 {lab=kx_cun}
N 2540 4960 2580 4960 {lab=ibias}
N 2620 4960 2660 4960 {lab=vss}
N 2620 4900 2620 4930 {lab=kx_cun}
N 2620 4990 2620 5020 {lab=vss}
N 2840 4780 2880 4780 {lab=vbpl}
N 2920 4780 2960 4780 {lab=vdd}
N 2920 4720 2920 4750 {lab=vdd}
N 2920 4810 2920 4840 {lab=gnl}
N 2840 4960 2880 4960 {lab=gnl}
N 2920 4960 2960 4960 {lab=vss}
N 2920 4900 2920 4930 {lab=gnl}
N 2920 4990 2920 5020 {lab=rnl}
N 3140 4780 3180 4780 {lab=vbpl}
N 3220 4780 3260 4780 {lab=vdd}
N 3220 4720 3220 4750 {lab=vdd}
N 3220 4810 3220 4840 {lab=vcln}
N 3140 4960 3180 4960 {lab=vcln}
N 3220 4960 3260 4960 {lab=vss}
N 3220 4900 3220 4930 {lab=vcln}
N 3220 4990 3220 5020 {lab=gnl}
N 3440 4240 3480 4240 {lab=vbpl}
N 3520 4240 3560 4240 {lab=vdd}
N 3520 4180 3520 4210 {lab=vdd}
N 3520 4270 3520 4300 {lab=gnh}
N 3440 4420 3480 4420 {lab=gnh}
N 3520 4420 3560 4420 {lab=vss}
N 3520 4360 3520 4390 {lab=gnh}
N 3520 4450 3520 4480 {lab=rnh}
N 3500 4540 3500 4570 {lab=rnh}
N 3500 4630 3500 4660 {lab=vrefn}
N 3500 4720 3500 4750 {lab=vrefn}
N 3500 4810 3500 4840 {lab=rnl}
N 3500 4900 3500 4930 {lab=rnl}
N 3500 4990 3500 5020 {lab=vss}
N 740 3180 780 3180 {lab=ibias}
N 820 3180 860 3180 {lab=vss}
N 820 3120 820 3150 {lab=vdd}
N 820 3210 820 3240 {lab=vbtc}
C {ipin.sym} 100 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 100 80 0 0 {name=p2 lab=inn}
C {opin.sym} 100 160 0 0 {name=p3 lab=outp}
C {opin.sym} 100 240 0 0 {name=p4 lab=outn}
C {ipin.sym} 100 320 0 0 {name=p5 lab=cmc}
C {opin.sym} 100 400 0 0 {name=p6 lab=vbn}
C {ipin.sym} 100 480 0 0 {name=p7 lab=ibias}
C {iopin.sym} 100 560 0 0 {name=p8 lab=vdd}
C {iopin.sym} 100 640 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 620 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 580 -60 0 1 {name=l3 lab=fa}
C {lab_pin.sym} 580 60 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l5 lab=inn}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 840 -60 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 840 60 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 650 180 0 0 {name=l9 lab=vbtc}
C {lab_pin.sym} 770 180 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 730 120 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 730 240 0 1 {name=l12 lab=tx}
C {lab_pin.sym} 650 360 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 770 360 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 730 300 0 1 {name=l15 lab=tx}
C {lab_pin.sym} 730 420 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1640 0 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1760 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1720 -60 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1720 60 0 1 {name=l20 lab=fa}
C {lab_pin.sym} 1640 180 0 0 {name=l21 lab=gpa}
C {lab_pin.sym} 1760 180 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1720 120 0 1 {name=l23 lab=fa}
C {lab_pin.sym} 1720 240 0 1 {name=l24 lab=outn}
C {lab_pin.sym} 2060 0 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 1940 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1980 -60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1980 60 0 0 {name=l28 lab=fb}
C {lab_pin.sym} 2060 180 0 1 {name=l29 lab=gpb}
C {lab_pin.sym} 1940 180 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1980 120 0 0 {name=l31 lab=fb}
C {lab_pin.sym} 1980 240 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 1640 560 0 0 {name=l33 lab=gna}
C {lab_pin.sym} 1760 560 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1720 500 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1720 620 0 1 {name=l36 lab=sa}
C {lab_pin.sym} 1640 740 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 1760 740 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1720 680 0 1 {name=l39 lab=sa}
C {lab_pin.sym} 1720 800 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1340 740 0 0 {name=l41 lab=cmc}
C {lab_pin.sym} 1460 740 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1420 680 0 1 {name=l43 lab=sa}
C {lab_pin.sym} 1420 800 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2060 560 0 1 {name=l45 lab=gnb}
C {lab_pin.sym} 1940 560 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1980 620 0 0 {name=l48 lab=sb}
C {lab_pin.sym} 2060 740 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} 1940 740 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1980 680 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 1980 800 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2360 740 0 1 {name=l53 lab=cmc}
C {lab_pin.sym} 2240 740 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2280 680 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 2280 800 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 740 1280 0 0 {name=l57 lab=vbpl}
C {lab_pin.sym} 860 1280 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 820 1220 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 1340 0 1 {name=l60 lab=bpa_x1}
C {lab_pin.sym} 1040 1280 0 0 {name=l61 lab=vbpl}
C {lab_pin.sym} 1160 1280 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1120 1220 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1120 1340 0 1 {name=l64 lab=bpa_x2}
C {lab_pin.sym} 140 1460 0 0 {name=l65 lab=vrefp}
C {lab_pin.sym} 260 1460 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l67 lab=bpa_x1}
C {lab_pin.sym} 220 1520 0 1 {name=l68 lab=bpa_t}
C {lab_pin.sym} 560 1460 0 1 {name=l69 lab=fa}
C {lab_pin.sym} 440 1460 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 480 1400 0 0 {name=l71 lab=bpa_x2}
C {lab_pin.sym} 480 1520 0 0 {name=l72 lab=bpa_t}
C {lab_pin.sym} 740 1460 0 0 {name=l73 lab=vbcp}
C {lab_pin.sym} 860 1460 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 820 1400 0 1 {name=l75 lab=bpa_x1}
C {lab_pin.sym} 820 1520 0 1 {name=l76 lab=bpa_y1}
C {lab_pin.sym} 1040 1460 0 0 {name=l77 lab=vbcp}
C {lab_pin.sym} 1160 1460 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1120 1400 0 1 {name=l79 lab=bpa_x2}
C {lab_pin.sym} 1120 1520 0 1 {name=l80 lab=gpa}
C {lab_pin.sym} 290 1640 0 0 {name=l81 lab=ibias}
C {lab_pin.sym} 410 1640 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 370 1580 0 1 {name=l83 lab=bpa_t}
C {lab_pin.sym} 370 1700 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 740 1640 0 0 {name=l85 lab=bpa_y1}
C {lab_pin.sym} 860 1640 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 820 1580 0 1 {name=l87 lab=bpa_y1}
C {lab_pin.sym} 820 1700 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1040 1640 0 0 {name=l89 lab=bpa_y1}
C {lab_pin.sym} 1160 1640 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1120 1580 0 1 {name=l91 lab=gpa}
C {lab_pin.sym} 1120 1700 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1440 1370 0 0 {name=l93 lab=vcup}
C {lab_pin.sym} 1560 1370 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1520 1310 0 1 {name=l95 lab=gpa}
C {lab_pin.sym} 1520 1430 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1440 1550 0 0 {name=l97 lab=vclp}
C {lab_pin.sym} 1560 1550 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1520 1490 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1520 1610 0 1 {name=l100 lab=gpa}
C {lab_pin.sym} 2540 1280 0 0 {name=l101 lab=vbpl}
C {lab_pin.sym} 2660 1280 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2620 1220 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2620 1340 0 1 {name=l104 lab=bpb_x1}
C {lab_pin.sym} 2840 1280 0 0 {name=l105 lab=vbpl}
C {lab_pin.sym} 2960 1280 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2920 1220 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2920 1340 0 1 {name=l108 lab=bpb_x2}
C {lab_pin.sym} 1940 1460 0 0 {name=l109 lab=vrefp}
C {lab_pin.sym} 2060 1460 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l111 lab=bpb_x1}
C {lab_pin.sym} 2020 1520 0 1 {name=l112 lab=bpb_t}
C {lab_pin.sym} 2360 1460 0 1 {name=l113 lab=fb}
C {lab_pin.sym} 2240 1460 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2280 1400 0 0 {name=l115 lab=bpb_x2}
C {lab_pin.sym} 2280 1520 0 0 {name=l116 lab=bpb_t}
C {lab_pin.sym} 2540 1460 0 0 {name=l117 lab=vbcp}
C {lab_pin.sym} 2660 1460 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2620 1400 0 1 {name=l119 lab=bpb_x1}
C {lab_pin.sym} 2620 1520 0 1 {name=l120 lab=bpb_y1}
C {lab_pin.sym} 2840 1460 0 0 {name=l121 lab=vbcp}
C {lab_pin.sym} 2960 1460 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2920 1400 0 1 {name=l123 lab=bpb_x2}
C {lab_pin.sym} 2920 1520 0 1 {name=l124 lab=gpb}
C {lab_pin.sym} 2090 1640 0 0 {name=l125 lab=ibias}
C {lab_pin.sym} 2210 1640 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2170 1580 0 1 {name=l127 lab=bpb_t}
C {lab_pin.sym} 2170 1700 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 2540 1640 0 0 {name=l129 lab=bpb_y1}
C {lab_pin.sym} 2660 1640 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2620 1580 0 1 {name=l131 lab=bpb_y1}
C {lab_pin.sym} 2620 1700 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2840 1640 0 0 {name=l133 lab=bpb_y1}
C {lab_pin.sym} 2960 1640 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2920 1580 0 1 {name=l135 lab=gpb}
C {lab_pin.sym} 2920 1700 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 3240 1370 0 0 {name=l137 lab=vcup}
C {lab_pin.sym} 3360 1370 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 3320 1310 0 1 {name=l139 lab=gpb}
C {lab_pin.sym} 3320 1430 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 3240 1550 0 0 {name=l141 lab=vclp}
C {lab_pin.sym} 3360 1550 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 3320 1490 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3320 1610 0 1 {name=l144 lab=gpb}
C {lab_pin.sym} 290 2120 0 0 {name=l145 lab=vbpl}
C {lab_pin.sym} 410 2120 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 370 2060 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 370 2180 0 1 {name=l148 lab=bna_t}
C {lab_pin.sym} 740 2120 0 0 {name=l149 lab=bna_y1}
C {lab_pin.sym} 860 2120 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 820 2060 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 820 2180 0 1 {name=l152 lab=bna_y1}
C {lab_pin.sym} 1040 2120 0 0 {name=l153 lab=bna_y1}
C {lab_pin.sym} 1160 2120 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1120 2060 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1120 2180 0 1 {name=l156 lab=gna}
C {lab_pin.sym} 140 2300 0 0 {name=l157 lab=vrefn}
C {lab_pin.sym} 260 2300 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 220 2240 0 1 {name=l159 lab=bna_t}
C {lab_pin.sym} 220 2360 0 1 {name=l160 lab=bna_x1}
C {lab_pin.sym} 560 2300 0 1 {name=l161 lab=sa}
C {lab_pin.sym} 440 2300 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 480 2240 0 0 {name=l163 lab=bna_t}
C {lab_pin.sym} 480 2360 0 0 {name=l164 lab=bna_x2}
C {lab_pin.sym} 740 2300 0 0 {name=l165 lab=vbcn}
C {lab_pin.sym} 860 2300 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 820 2240 0 1 {name=l167 lab=bna_y1}
C {lab_pin.sym} 820 2360 0 1 {name=l168 lab=bna_x1}
C {lab_pin.sym} 1040 2300 0 0 {name=l169 lab=vbcn}
C {lab_pin.sym} 1160 2300 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1120 2240 0 1 {name=l171 lab=gna}
C {lab_pin.sym} 1120 2360 0 1 {name=l172 lab=bna_x2}
C {lab_pin.sym} 740 2480 0 0 {name=l173 lab=ibias}
C {lab_pin.sym} 860 2480 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 820 2420 0 1 {name=l175 lab=bna_x1}
C {lab_pin.sym} 820 2540 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1040 2480 0 0 {name=l177 lab=ibias}
C {lab_pin.sym} 1160 2480 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1120 2420 0 1 {name=l179 lab=bna_x2}
C {lab_pin.sym} 1120 2540 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1440 2210 0 0 {name=l181 lab=vcun}
C {lab_pin.sym} 1560 2210 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1520 2150 0 1 {name=l183 lab=gna}
C {lab_pin.sym} 1520 2270 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1440 2390 0 0 {name=l185 lab=vcln}
C {lab_pin.sym} 1560 2390 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1520 2330 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1520 2450 0 1 {name=l188 lab=gna}
C {lab_pin.sym} 2090 2120 0 0 {name=l189 lab=vbpl}
C {lab_pin.sym} 2210 2120 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2170 2060 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2170 2180 0 1 {name=l192 lab=bnb_t}
C {lab_pin.sym} 2540 2120 0 0 {name=l193 lab=bnb_y1}
C {lab_pin.sym} 2660 2120 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 2620 2060 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2620 2180 0 1 {name=l196 lab=bnb_y1}
C {lab_pin.sym} 2840 2120 0 0 {name=l197 lab=bnb_y1}
C {lab_pin.sym} 2960 2120 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 2920 2060 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2920 2180 0 1 {name=l200 lab=gnb}
C {lab_pin.sym} 1940 2300 0 0 {name=l201 lab=vrefn}
C {lab_pin.sym} 2060 2300 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2020 2240 0 1 {name=l203 lab=bnb_t}
C {lab_pin.sym} 2020 2360 0 1 {name=l204 lab=bnb_x1}
C {lab_pin.sym} 2360 2300 0 1 {name=l205 lab=sb}
C {lab_pin.sym} 2240 2300 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 2280 2240 0 0 {name=l207 lab=bnb_t}
C {lab_pin.sym} 2280 2360 0 0 {name=l208 lab=bnb_x2}
C {lab_pin.sym} 2540 2300 0 0 {name=l209 lab=vbcn}
C {lab_pin.sym} 2660 2300 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2620 2240 0 1 {name=l211 lab=bnb_y1}
C {lab_pin.sym} 2620 2360 0 1 {name=l212 lab=bnb_x1}
C {lab_pin.sym} 2840 2300 0 0 {name=l213 lab=vbcn}
C {lab_pin.sym} 2960 2300 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2920 2240 0 1 {name=l215 lab=gnb}
C {lab_pin.sym} 2920 2360 0 1 {name=l216 lab=bnb_x2}
C {lab_pin.sym} 2540 2480 0 0 {name=l217 lab=ibias}
C {lab_pin.sym} 2660 2480 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 2620 2420 0 1 {name=l219 lab=bnb_x1}
C {lab_pin.sym} 2620 2540 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 2840 2480 0 0 {name=l221 lab=ibias}
C {lab_pin.sym} 2960 2480 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2920 2420 0 1 {name=l223 lab=bnb_x2}
C {lab_pin.sym} 2920 2540 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 3240 2210 0 0 {name=l225 lab=vcun}
C {lab_pin.sym} 3360 2210 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 3320 2150 0 1 {name=l227 lab=gnb}
C {lab_pin.sym} 3320 2270 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 3240 2390 0 0 {name=l229 lab=vcln}
C {lab_pin.sym} 3360 2390 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 3320 2330 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 3320 2450 0 1 {name=l232 lab=gnb}
C {lab_pin.sym} 140 3360 0 0 {name=l233 lab=vbtc}
C {lab_pin.sym} 260 3360 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 220 3300 0 1 {name=l235 lab=ibias}
C {lab_pin.sym} 220 3420 0 1 {name=l236 lab=refx}
C {lab_pin.sym} 140 3540 0 0 {name=l237 lab=ibias}
C {lab_pin.sym} 260 3540 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 220 3480 0 1 {name=l239 lab=refx}
C {lab_pin.sym} 220 3600 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 440 3180 0 0 {name=l241 lab=vbpl}
C {lab_pin.sym} 560 3180 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 520 3120 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 520 3240 0 1 {name=l244 lab=vbpl}
C {lab_pin.sym} 440 3360 0 0 {name=l245 lab=vbtc}
C {lab_pin.sym} 560 3360 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 520 3300 0 1 {name=l247 lab=vbpl}
C {lab_pin.sym} 520 3420 0 1 {name=l248 lab=kx_bpl}
C {lab_pin.sym} 440 3540 0 0 {name=l249 lab=ibias}
C {lab_pin.sym} 560 3540 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 520 3480 0 1 {name=l251 lab=kx_bpl}
C {lab_pin.sym} 520 3600 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 740 3360 0 0 {name=l253 lab=vbpl}
C {lab_pin.sym} 860 3360 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 820 3300 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 820 3420 0 1 {name=l256 lab=vbtc}
C {lab_pin.sym} 740 3540 0 0 {name=l257 lab=vbtc}
C {lab_pin.sym} 860 3540 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 820 3480 0 1 {name=l259 lab=vbtc}
C {lab_pin.sym} 820 3600 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 1040 3180 0 0 {name=l261 lab=vbcp}
C {lab_pin.sym} 1160 3180 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 1120 3120 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1120 3240 0 1 {name=l264 lab=vbcp}
C {lab_pin.sym} 1040 3360 0 0 {name=l265 lab=vbtc}
C {lab_pin.sym} 1160 3360 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1120 3300 0 1 {name=l267 lab=vbcp}
C {lab_pin.sym} 1120 3420 0 1 {name=l268 lab=kx_bcp}
C {lab_pin.sym} 1040 3540 0 0 {name=l269 lab=ibias}
C {lab_pin.sym} 1160 3540 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 1120 3480 0 1 {name=l271 lab=kx_bcp}
C {lab_pin.sym} 1120 3600 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 1340 3360 0 0 {name=l273 lab=vbpl}
C {lab_pin.sym} 1460 3360 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 1420 3300 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1420 3420 0 1 {name=l276 lab=vbcn}
C {lab_pin.sym} 1340 3540 0 0 {name=l277 lab=vbcn}
C {lab_pin.sym} 1460 3540 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 1420 3480 0 1 {name=l279 lab=vbcn}
C {lab_pin.sym} 1420 3600 0 1 {name=l280 lab=vss}
C {lab_pin.sym} 1640 3360 0 0 {name=l281 lab=vbpl}
C {lab_pin.sym} 1760 3360 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 1720 3300 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1720 3420 0 1 {name=l284 lab=vbn}
C {lab_pin.sym} 1640 3540 0 0 {name=l285 lab=vbn}
C {lab_pin.sym} 1760 3540 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 1720 3480 0 1 {name=l287 lab=vbn}
C {lab_pin.sym} 1720 3600 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 2240 3000 0 0 {name=l289 lab=vbp}
C {lab_pin.sym} 2360 3000 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 2320 2940 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 2320 3060 0 1 {name=l292 lab=rtp}
C {lab_pin.sym} 2240 3180 0 0 {name=l293 lab=grp}
C {lab_pin.sym} 2360 3180 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 2320 3120 0 1 {name=l295 lab=rtp}
C {lab_pin.sym} 2320 3240 0 1 {name=l296 lab=vbp}
C {lab_pin.sym} 2240 3360 0 0 {name=l297 lab=vbtc}
C {lab_pin.sym} 2360 3360 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 2320 3300 0 1 {name=l299 lab=vbp}
C {lab_pin.sym} 2320 3420 0 1 {name=l300 lab=kx_top}
C {lab_pin.sym} 2240 3540 0 0 {name=l301 lab=ibias}
C {lab_pin.sym} 2360 3540 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 2320 3480 0 1 {name=l303 lab=kx_top}
C {lab_pin.sym} 2320 3600 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 140 4600 0 0 {name=l305 lab=grp}
C {lab_pin.sym} 260 4600 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 220 4540 0 1 {name=l307 lab=vrefp}
C {lab_pin.sym} 220 4660 0 1 {name=l308 lab=grp}
C {lab_pin.sym} 140 4780 0 0 {name=l309 lab=vbtc}
C {lab_pin.sym} 260 4780 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 220 4720 0 1 {name=l311 lab=grp}
C {lab_pin.sym} 220 4840 0 1 {name=l312 lab=kx_gp}
C {lab_pin.sym} 140 4960 0 0 {name=l313 lab=ibias}
C {lab_pin.sym} 260 4960 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 220 4900 0 1 {name=l315 lab=kx_gp}
C {lab_pin.sym} 220 5020 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 440 4420 0 0 {name=l317 lab=gph}
C {lab_pin.sym} 560 4420 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 520 4360 0 1 {name=l319 lab=rph}
C {lab_pin.sym} 520 4480 0 1 {name=l320 lab=gph}
C {lab_pin.sym} 440 4600 0 0 {name=l321 lab=vcup}
C {lab_pin.sym} 560 4600 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 520 4540 0 1 {name=l323 lab=gph}
C {lab_pin.sym} 520 4660 0 1 {name=l324 lab=vcup}
C {lab_pin.sym} 440 4780 0 0 {name=l325 lab=vbtc}
C {lab_pin.sym} 560 4780 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 520 4720 0 1 {name=l327 lab=vcup}
C {lab_pin.sym} 520 4840 0 1 {name=l328 lab=kx_cup}
C {lab_pin.sym} 440 4960 0 0 {name=l329 lab=ibias}
C {lab_pin.sym} 560 4960 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 520 4900 0 1 {name=l331 lab=kx_cup}
C {lab_pin.sym} 520 5020 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 740 4780 0 0 {name=l333 lab=vbpl}
C {lab_pin.sym} 860 4780 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 820 4720 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 820 4840 0 1 {name=l336 lab=vclp}
C {lab_pin.sym} 740 4960 0 0 {name=l337 lab=vclp}
C {lab_pin.sym} 860 4960 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 820 4900 0 1 {name=l339 lab=vclp}
C {lab_pin.sym} 820 5020 0 1 {name=l340 lab=gpl}
C {lab_pin.sym} 1100 4000 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 1100 4120 0 1 {name=l342 lab=rph}
C {lab_pin.sym} 1100 4180 0 1 {name=l343 lab=rph}
C {lab_pin.sym} 1100 4300 0 1 {name=l344 lab=vrefp}
C {lab_pin.sym} 1100 4360 0 1 {name=l345 lab=vrefp}
C {lab_pin.sym} 1100 4480 0 1 {name=l346 lab=rpl}
C {lab_pin.sym} 1040 4600 0 0 {name=l347 lab=gpl}
C {lab_pin.sym} 1160 4600 0 1 {name=l348 lab=vdd}
C {lab_pin.sym} 1120 4540 0 1 {name=l349 lab=rpl}
C {lab_pin.sym} 1120 4660 0 1 {name=l350 lab=gpl}
C {lab_pin.sym} 1040 4780 0 0 {name=l351 lab=vbtc}
C {lab_pin.sym} 1160 4780 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 1120 4720 0 1 {name=l353 lab=gpl}
C {lab_pin.sym} 1120 4840 0 1 {name=l354 lab=kx_gpl}
C {lab_pin.sym} 1040 4960 0 0 {name=l355 lab=ibias}
C {lab_pin.sym} 1160 4960 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 1120 4900 0 1 {name=l357 lab=kx_gpl}
C {lab_pin.sym} 1120 5020 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 2240 4780 0 0 {name=l359 lab=vbpl}
C {lab_pin.sym} 2360 4780 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 2320 4720 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 2320 4840 0 1 {name=l362 lab=grn}
C {lab_pin.sym} 2240 4960 0 0 {name=l363 lab=grn}
C {lab_pin.sym} 2360 4960 0 1 {name=l364 lab=vss}
C {lab_pin.sym} 2320 4900 0 1 {name=l365 lab=grn}
C {lab_pin.sym} 2320 5020 0 1 {name=l366 lab=vrefn}
C {lab_pin.sym} 2540 4600 0 0 {name=l367 lab=vcun}
C {lab_pin.sym} 2660 4600 0 1 {name=l368 lab=vdd}
C {lab_pin.sym} 2620 4540 0 1 {name=l369 lab=gnh}
C {lab_pin.sym} 2620 4660 0 1 {name=l370 lab=vcun}
C {lab_pin.sym} 2540 4780 0 0 {name=l371 lab=vbtc}
C {lab_pin.sym} 2660 4780 0 1 {name=l372 lab=vss}
C {lab_pin.sym} 2620 4720 0 1 {name=l373 lab=vcun}
C {lab_pin.sym} 2620 4840 0 1 {name=l374 lab=kx_cun}
C {lab_pin.sym} 2540 4960 0 0 {name=l375 lab=ibias}
C {lab_pin.sym} 2660 4960 0 1 {name=l376 lab=vss}
C {lab_pin.sym} 2620 4900 0 1 {name=l377 lab=kx_cun}
C {lab_pin.sym} 2620 5020 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 2840 4780 0 0 {name=l379 lab=vbpl}
C {lab_pin.sym} 2960 4780 0 1 {name=l380 lab=vdd}
C {lab_pin.sym} 2920 4720 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 2920 4840 0 1 {name=l382 lab=gnl}
C {lab_pin.sym} 2840 4960 0 0 {name=l383 lab=gnl}
C {lab_pin.sym} 2960 4960 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 2920 4900 0 1 {name=l385 lab=gnl}
C {lab_pin.sym} 2920 5020 0 1 {name=l386 lab=rnl}
C {lab_pin.sym} 3140 4780 0 0 {name=l387 lab=vbpl}
C {lab_pin.sym} 3260 4780 0 1 {name=l388 lab=vdd}
C {lab_pin.sym} 3220 4720 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 3220 4840 0 1 {name=l390 lab=vcln}
C {lab_pin.sym} 3140 4960 0 0 {name=l391 lab=vcln}
C {lab_pin.sym} 3260 4960 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 3220 4900 0 1 {name=l393 lab=vcln}
C {lab_pin.sym} 3220 5020 0 1 {name=l394 lab=gnl}
C {lab_pin.sym} 3440 4240 0 0 {name=l395 lab=vbpl}
C {lab_pin.sym} 3560 4240 0 1 {name=l396 lab=vdd}
C {lab_pin.sym} 3520 4180 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 3520 4300 0 1 {name=l398 lab=gnh}
C {lab_pin.sym} 3440 4420 0 0 {name=l399 lab=gnh}
C {lab_pin.sym} 3560 4420 0 1 {name=l400 lab=vss}
C {lab_pin.sym} 3520 4360 0 1 {name=l401 lab=gnh}
C {lab_pin.sym} 3520 4480 0 1 {name=l402 lab=rnh}
C {lab_pin.sym} 3500 4540 0 1 {name=l403 lab=rnh}
C {lab_pin.sym} 3500 4660 0 1 {name=l404 lab=vrefn}
C {lab_pin.sym} 3500 4720 0 1 {name=l405 lab=vrefn}
C {lab_pin.sym} 3500 4840 0 1 {name=l406 lab=rnl}
C {lab_pin.sym} 3500 4900 0 1 {name=l407 lab=rnl}
C {lab_pin.sym} 3500 5020 0 1 {name=l408 lab=vss}
C {lab_pin.sym} 740 3180 0 0 {name=l409 lab=ibias}
C {lab_pin.sym} 860 3180 0 1 {name=l410 lab=vss}
C {lab_pin.sym} 820 3120 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 820 3240 0 1 {name=l412 lab=vbtc}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=in_a
model=sg13_hv_nmos
w=106.32u
l=0.60u
ng=12
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 1 {name=in_b
model=sg13_hv_nmos
w=106.32u
l=0.60u
ng=12
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 180 0 0 {name=tailc
model=sg13_hv_nmos
w=260.00u
l=0.60u
ng=26
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 360 0 0 {name=tail
model=sg13_hv_nmos
w=260.00u
l=1.00u
ng=26
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=top_a
model=sg13_hv_pmos
w=231.84u
l=0.60u
ng=24
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 180 0 0 {name=pc_a
model=sg13_hv_pmos
w=117.48u
l=0.45u
ng=12
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 1 {name=top_b
model=sg13_hv_pmos
w=231.84u
l=0.60u
ng=24
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 180 0 1 {name=pc_b
model=sg13_hv_pmos
w=117.48u
l=0.45u
ng=12
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 560 0 0 {name=nc_a
model=sg13_hv_nmos
w=110.00u
l=0.60u
ng=11
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 740 0 0 {name=sink_a
model=sg13_hv_nmos
w=117.00u
l=1.00u
ng=12
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 740 0 0 {name=sinkc_a
model=sg13_hv_nmos
w=78.00u
l=1.00u
ng=8
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 560 0 1 {name=nc_b
model=sg13_hv_nmos
w=110.00u
l=0.60u
ng=11
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 740 0 1 {name=sink_b
model=sg13_hv_nmos
w=117.00u
l=1.00u
ng=12
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 740 0 1 {name=sinkc_b
model=sg13_hv_nmos
w=78.00u
l=1.00u
ng=8
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1280 0 0 {name=bpa_src1
model=sg13_hv_pmos
w=24.99u
l=1.00u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1280 0 0 {name=bpa_src2
model=sg13_hv_pmos
w=24.99u
l=1.00u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1460 0 0 {name=bpa_in1
model=sg13_hv_nmos
w=8.90u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1460 0 1 {name=bpa_in2
model=sg13_hv_nmos
w=8.90u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1460 0 0 {name=bpa_c1
model=sg13_hv_pmos
w=6.25u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1460 0 0 {name=bpa_c2
model=sg13_hv_pmos
w=6.25u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 1640 0 0 {name=bpa_tail
model=sg13_hv_nmos
w=20.00u
l=1.00u
ng=2
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1640 0 0 {name=bpa_m1
model=sg13_hv_nmos
w=4.17u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1640 0 0 {name=bpa_m2
model=sg13_hv_nmos
w=4.17u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1370 0 0 {name=bpa_clu
model=sg13_hv_pmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1550 0 0 {name=bpa_cll
model=sg13_hv_nmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1280 0 0 {name=bpb_src1
model=sg13_hv_pmos
w=24.99u
l=1.00u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1280 0 0 {name=bpb_src2
model=sg13_hv_pmos
w=24.99u
l=1.00u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1460 0 0 {name=bpb_in1
model=sg13_hv_nmos
w=8.90u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1460 0 1 {name=bpb_in2
model=sg13_hv_nmos
w=8.90u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1460 0 0 {name=bpb_c1
model=sg13_hv_pmos
w=6.25u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1460 0 0 {name=bpb_c2
model=sg13_hv_pmos
w=6.25u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1640 0 0 {name=bpb_tail
model=sg13_hv_nmos
w=20.00u
l=1.00u
ng=2
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1640 0 0 {name=bpb_m1
model=sg13_hv_nmos
w=4.17u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1640 0 0 {name=bpb_m2
model=sg13_hv_nmos
w=4.17u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1370 0 0 {name=bpb_clu
model=sg13_hv_pmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1550 0 0 {name=bpb_cll
model=sg13_hv_nmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 2120 0 0 {name=bna_tail
model=sg13_hv_pmos
w=24.99u
l=1.00u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2120 0 0 {name=bna_m1
model=sg13_hv_pmos
w=8.33u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2120 0 0 {name=bna_m2
model=sg13_hv_pmos
w=8.33u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2300 0 0 {name=bna_in1
model=sg13_hv_pmos
w=24.51u
l=0.45u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2300 0 1 {name=bna_in2
model=sg13_hv_pmos
w=24.51u
l=0.45u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2300 0 0 {name=bna_c1
model=sg13_hv_nmos
w=4.17u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2300 0 0 {name=bna_c2
model=sg13_hv_nmos
w=4.17u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2480 0 0 {name=bna_src1
model=sg13_hv_nmos
w=20.00u
l=1.00u
ng=2
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2480 0 0 {name=bna_src2
model=sg13_hv_nmos
w=20.00u
l=1.00u
ng=2
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2210 0 0 {name=bna_clu
model=sg13_hv_pmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2390 0 0 {name=bna_cll
model=sg13_hv_nmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 2120 0 0 {name=bnb_tail
model=sg13_hv_pmos
w=24.99u
l=1.00u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2120 0 0 {name=bnb_m1
model=sg13_hv_pmos
w=8.33u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2120 0 0 {name=bnb_m2
model=sg13_hv_pmos
w=8.33u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2300 0 0 {name=bnb_in1
model=sg13_hv_pmos
w=24.51u
l=0.45u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2300 0 1 {name=bnb_in2
model=sg13_hv_pmos
w=24.51u
l=0.45u
ng=3
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2300 0 0 {name=bnb_c1
model=sg13_hv_nmos
w=4.17u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2300 0 0 {name=bnb_c2
model=sg13_hv_nmos
w=4.17u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2480 0 0 {name=bnb_src1
model=sg13_hv_nmos
w=20.00u
l=1.00u
ng=2
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2480 0 0 {name=bnb_src2
model=sg13_hv_nmos
w=20.00u
l=1.00u
ng=2
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 2210 0 0 {name=bnb_clu
model=sg13_hv_pmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 2390 0 0 {name=bnb_cll
model=sg13_hv_nmos
w=8.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3360 0 0 {name=refc
model=sg13_hv_nmos
w=8.00u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3540 0 0 {name=ref
model=sg13_hv_nmos
w=8.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3180 0 0 {name=d_bpl
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3360 0 0 {name=kc_bpl
model=sg13_hv_nmos
w=2.00u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3540 0 0 {name=k_bpl
model=sg13_hv_nmos
w=2.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3360 0 0 {name=s_btc
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3540 0 0 {name=d_btc
model=sg13_hv_nmos
w=0.39u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3180 0 0 {name=start
model=sg13_hv_nmos
w=1.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3180 0 0 {name=d_bcp
model=sg13_hv_pmos
w=0.57u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3360 0 0 {name=kc_bcp
model=sg13_hv_nmos
w=2.00u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3540 0 0 {name=k_bcp
model=sg13_hv_nmos
w=2.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3360 0 0 {name=s_bcn
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3540 0 0 {name=d_bcn
model=sg13_hv_nmos
w=0.24u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 3360 0 0 {name=s_vbn
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 3540 0 0 {name=d_vbn
model=sg13_hv_nmos
w=2.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 3000 0 0 {name=r_top
model=sg13_hv_pmos
w=2.32u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 3180 0 0 {name=r_topc
model=sg13_hv_pmos
w=1.96u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 3360 0 0 {name=kc_top
model=sg13_hv_nmos
w=3.25u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 3540 0 0 {name=k_top
model=sg13_hv_nmos
w=3.25u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4600 0 0 {name=r_gp
model=sg13_hv_pmos
w=1.20u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4780 0 0 {name=kc_gp
model=sg13_hv_nmos
w=2.00u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4960 0 0 {name=k_gp
model=sg13_hv_nmos
w=2.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4420 0 0 {name=r_gph
model=sg13_hv_pmos
w=1.20u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4600 0 0 {name=r_cup
model=sg13_hv_pmos
w=2.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4780 0 0 {name=kc_cup
model=sg13_hv_nmos
w=2.00u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4960 0 0 {name=k_cup
model=sg13_hv_nmos
w=2.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4780 0 0 {name=s_clp
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4960 0 0 {name=r_clp
model=sg13_hv_nmos
w=2.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 4060 0 0 {name=r_p1
w=0.50e-6
l=19.46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1100 4240 0 0 {name=r_p2
w=0.50e-6
l=58.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1100 4420 0 0 {name=r_p3
w=0.50e-6
l=116.77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 4600 0 0 {name=r_gpl
model=sg13_hv_pmos
w=1.20u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4780 0 0 {name=kc_gpl
model=sg13_hv_nmos
w=4.00u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4960 0 0 {name=k_gpl
model=sg13_hv_nmos
w=4.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 4780 0 0 {name=s_gn
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 4960 0 0 {name=r_gn
model=sg13_hv_nmos
w=1.13u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 4600 0 0 {name=r_cun
model=sg13_hv_pmos
w=2.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 4780 0 0 {name=kc_cun
model=sg13_hv_nmos
w=2.00u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 4960 0 0 {name=k_cun
model=sg13_hv_nmos
w=2.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 4780 0 0 {name=s_gnl
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 4960 0 0 {name=r_gnl
model=sg13_hv_nmos
w=2.26u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 4780 0 0 {name=s_cln
model=sg13_hv_pmos
w=2.50u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 4960 0 0 {name=r_cln
model=sg13_hv_nmos
w=2.00u
l=0.45u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 4240 0 0 {name=s_gnh
model=sg13_hv_pmos
w=5.00u
l=1.00u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 4420 0 0 {name=r_gnh
model=sg13_hv_nmos
w=1.13u
l=0.60u
ng=1
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3500 4600 0 0 {name=r_n3
w=0.50e-6
l=116.77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 3500 4780 0 0 {name=r_n2
w=0.50e-6
l=58.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 3500 4960 0 0 {name=r_n1
w=0.50e-6
l=9.73e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
