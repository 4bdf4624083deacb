v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_ac  the ota in the dump phase of path A, configuration X, with DC-only loops} -1460 -1040 0 0 0.4 0.4 {}
T {p half: Ch of path A from outn to sump, Cs dumping into sump, next stage's Cs on outp} -1460 -920 0 0 0.25 0.25 {}
T {n half: the mirror} -1460 900 0 0 0.25 0.25 {}
T {DC-only loops: 1e12 H differential, 1e9 H and 1 F common mode} 380 140 0 0 0.25 0.25 {}
C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -120 -40 0 0 {name=l_inp lab=inp}
C {lab_pin.sym} -120 40 0 0 {name=l_inn lab=inn}
C {lab_pin.sym} -120 80 0 0 {name=l_ibias lab=ibias}
C {lab_pin.sym} 120 -20 0 1 {name=l_outp lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=l_outn lab=outn}
C {lab_pin.sym} 120 -60 0 1 {name=l_vbn lab=vbn}
C {lab_pin.sym} 20 120 0 1 {name=l_cmc lab=cmc}
C {lab_pin.sym} -20 -120 0 0 {name=l_vdd lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l_vss lab=vss}
C {vsource.sym} -400 -200 0 0 {name=vinjp value="dc 0 ac 0"}
C {lab_pin.sym} -400 -230 0 0 {name=lp_vinjp lab=inp}
C {lab_pin.sym} -400 -170 0 0 {name=lm_vinjp lab=sump}
C {isource.sym} -260 -200 0 0 {name=iinjp value="dc 0 ac 0"}
C {lab_pin.sym} -260 -230 0 1 {name=lp_iinjp lab=0}
C {lab_pin.sym} -260 -170 0 1 {name=lm_iinjp lab=sump}
C {vsource.sym} -400 200 0 0 {name=vinjn value="dc 0 ac 0"}
C {lab_pin.sym} -400 170 0 0 {name=lp_vinjn lab=inn}
C {lab_pin.sym} -400 230 0 0 {name=lm_vinjn lab=sumn}
C {isource.sym} -260 200 0 0 {name=iinjn value="dc 0 ac 0"}
C {lab_pin.sym} -260 170 0 1 {name=lp_iinjn lab=0}
C {lab_pin.sym} -260 230 0 1 {name=lm_iinjn lab=sumn}
C {vsource.sym} 400 -300 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 400 -330 0 0 {name=lp_vsupply lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=lm_vsupply lab=0}
C {vsource.sym} 520 -300 0 0 {name=vvss value=0}
C {lab_pin.sym} 520 -330 0 0 {name=lp_vvss lab=vss}
C {lab_pin.sym} 520 -270 0 0 {name=lm_vvss lab=0}
C {vsource.sym} 640 -300 0 0 {name=vvcm value=1.5}
C {lab_pin.sym} 640 -330 0 0 {name=lp_vvcm lab=vcm}
C {lab_pin.sym} 640 -270 0 0 {name=lm_vvcm lab=0}
C {isource.sym} 760 -300 0 0 {name=iibias value=20u}
C {lab_pin.sym} 760 -330 0 1 {name=lp_iibias lab=vdd}
C {lab_pin.sym} 760 -270 0 1 {name=lm_iibias lab=ibias}
C {bsource.sym} 400 250 0 0 {name=bcmd VAR=V FUNC="v(vbn) + 0.5*tanh(100*((v(outp)+v(outn))/2 - v(vcm)))"}
C {lab_pin.sym} 400 220 0 0 {name=lp_bcmd lab=cmd}
C {lab_pin.sym} 400 280 0 0 {name=lm_bcmd lab=0}
C {ind.sym} 640 250 0 0 {name=l_cm value=1e9}
C {lab_pin.sym} 640 220 0 0 {name=lp_l_cm lab=cmd}
C {lab_pin.sym} 640 280 0 0 {name=lm_l_cm lab=cmc}
C {capa.sym} 760 250 0 0 {name=c_cm value=1}
C {lab_pin.sym} 760 220 0 1 {name=lp_c_cm lab=cmc}
C {lab_pin.sym} 760 280 0 1 {name=lm_c_cm lab=vss}
C {transmission_gate.sym} -1400 -800 0 0 {name=xtg_chp_out}
C {lab_pin.sym} -1460 -800 0 0 {name=la_chp_out lab=outn}
C {lab_pin.sym} -1340 -800 0 1 {name=lb_chp_out lab=chp_out}
C {lab_pin.sym} -1420 -840 0 0 {name=lk_chp_out lab=vdd}
C {lab_pin.sym} -1380 -840 0 1 {name=lkb_chp_out lab=vss}
C {lab_pin.sym} -1420 -760 0 0 {name=ld_chp_out lab=vdd}
C {lab_pin.sym} -1380 -760 0 1 {name=ls_chp_out lab=vss}
C {transmission_gate.sym} -1200 -800 0 0 {name=xtg_chp_sum}
C {lab_pin.sym} -1260 -800 0 0 {name=la_chp_sum lab=sump}
C {lab_pin.sym} -1140 -800 0 1 {name=lb_chp_sum lab=chp_sum}
C {lab_pin.sym} -1220 -840 0 0 {name=lk_chp_sum lab=vdd}
C {lab_pin.sym} -1180 -840 0 1 {name=lkb_chp_sum lab=vss}
C {lab_pin.sym} -1220 -760 0 0 {name=ld_chp_sum lab=vdd}
C {lab_pin.sym} -1180 -760 0 1 {name=ls_chp_sum lab=vss}
C {transmission_gate.sym} -1000 -800 0 0 {name=xtg_csp_sum}
C {lab_pin.sym} -1060 -800 0 0 {name=la_csp_sum lab=sump}
C {lab_pin.sym} -940 -800 0 1 {name=lb_csp_sum lab=csp_sum}
C {lab_pin.sym} -1020 -840 0 0 {name=lk_csp_sum lab=vdd}
C {lab_pin.sym} -980 -840 0 1 {name=lkb_csp_sum lab=vss}
C {lab_pin.sym} -1020 -760 0 0 {name=ld_csp_sum lab=vdd}
C {lab_pin.sym} -980 -760 0 1 {name=ls_csp_sum lab=vss}
C {transmission_gate.sym} -800 -800 0 0 {name=xtg_csp_drv}
C {lab_pin.sym} -860 -800 0 0 {name=la_csp_drv lab=vcm}
C {lab_pin.sym} -740 -800 0 1 {name=lb_csp_drv lab=csp_drv}
C {lab_pin.sym} -820 -840 0 0 {name=lk_csp_drv lab=vdd}
C {lab_pin.sym} -780 -840 0 1 {name=lkb_csp_drv lab=vss}
C {lab_pin.sym} -820 -760 0 0 {name=ld_csp_drv lab=vdd}
C {lab_pin.sym} -780 -760 0 1 {name=ls_csp_drv lab=vss}
C {transmission_gate.sym} -600 -800 0 0 {name=xtg_nsp}
C {lab_pin.sym} -660 -800 0 0 {name=la_nsp lab=outp}
C {lab_pin.sym} -540 -800 0 1 {name=lb_nsp lab=nsp}
C {lab_pin.sym} -620 -840 0 0 {name=lk_nsp lab=vdd}
C {lab_pin.sym} -580 -840 0 1 {name=lkb_nsp lab=vss}
C {lab_pin.sym} -620 -760 0 0 {name=ld_nsp lab=vdd}
C {lab_pin.sym} -580 -760 0 1 {name=ls_nsp lab=vss}
C {transmission_gate.sym} -1400 -640 0 0 {name=xtg_sump_off1}
C {lab_pin.sym} -1460 -640 0 0 {name=la_sump_off1 lab=sump}
C {lab_pin.sym} -1340 -640 0 1 {name=lb_sump_off1 lab=vcm}
C {lab_pin.sym} -1420 -680 0 0 {name=lk_sump_off1 lab=vss}
C {lab_pin.sym} -1380 -680 0 1 {name=lkb_sump_off1 lab=vdd}
C {lab_pin.sym} -1420 -600 0 0 {name=ld_sump_off1 lab=vdd}
C {lab_pin.sym} -1380 -600 0 1 {name=ls_sump_off1 lab=vss}
C {transmission_gate.sym} -1200 -640 0 0 {name=xtg_sump_off2}
C {lab_pin.sym} -1260 -640 0 0 {name=la_sump_off2 lab=sump}
C {lab_pin.sym} -1140 -640 0 1 {name=lb_sump_off2 lab=vcm}
C {lab_pin.sym} -1220 -680 0 0 {name=lk_sump_off2 lab=vss}
C {lab_pin.sym} -1180 -680 0 1 {name=lkb_sump_off2 lab=vdd}
C {lab_pin.sym} -1220 -600 0 0 {name=ld_sump_off2 lab=vdd}
C {lab_pin.sym} -1180 -600 0 1 {name=ls_sump_off2 lab=vss}
C {transmission_gate.sym} -1000 -640 0 0 {name=xtg_sump_off3}
C {lab_pin.sym} -1060 -640 0 0 {name=la_sump_off3 lab=sump}
C {lab_pin.sym} -940 -640 0 1 {name=lb_sump_off3 lab=vcm}
C {lab_pin.sym} -1020 -680 0 0 {name=lk_sump_off3 lab=vss}
C {lab_pin.sym} -980 -680 0 1 {name=lkb_sump_off3 lab=vdd}
C {lab_pin.sym} -1020 -600 0 0 {name=ld_sump_off3 lab=vdd}
C {lab_pin.sym} -980 -600 0 1 {name=ls_sump_off3 lab=vss}
C {transmission_gate.sym} -800 -640 0 0 {name=xtg_sump_off4}
C {lab_pin.sym} -860 -640 0 0 {name=la_sump_off4 lab=sump}
C {lab_pin.sym} -740 -640 0 1 {name=lb_sump_off4 lab=vcm}
C {lab_pin.sym} -820 -680 0 0 {name=lk_sump_off4 lab=vss}
C {lab_pin.sym} -780 -680 0 1 {name=lkb_sump_off4 lab=vdd}
C {lab_pin.sym} -820 -600 0 0 {name=ld_sump_off4 lab=vdd}
C {lab_pin.sym} -780 -600 0 1 {name=ls_sump_off4 lab=vss}
C {transmission_gate.sym} -600 -640 0 0 {name=xtg_outp_off1}
C {lab_pin.sym} -660 -640 0 0 {name=la_outp_off1 lab=outp}
C {lab_pin.sym} -540 -640 0 1 {name=lb_outp_off1 lab=vcm}
C {lab_pin.sym} -620 -680 0 0 {name=lk_outp_off1 lab=vss}
C {lab_pin.sym} -580 -680 0 1 {name=lkb_outp_off1 lab=vdd}
C {lab_pin.sym} -620 -600 0 0 {name=ld_outp_off1 lab=vdd}
C {lab_pin.sym} -580 -600 0 1 {name=ls_outp_off1 lab=vss}
C {transmission_gate.sym} -400 -640 0 0 {name=xtg_outp_off2}
C {lab_pin.sym} -460 -640 0 0 {name=la_outp_off2 lab=outp}
C {lab_pin.sym} -340 -640 0 1 {name=lb_outp_off2 lab=vcm}
C {lab_pin.sym} -420 -680 0 0 {name=lk_outp_off2 lab=vss}
C {lab_pin.sym} -380 -680 0 1 {name=lkb_outp_off2 lab=vdd}
C {lab_pin.sym} -420 -600 0 0 {name=ld_outp_off2 lab=vdd}
C {lab_pin.sym} -380 -600 0 1 {name=ls_outp_off2 lab=vss}
C {transmission_gate.sym} -200 -640 0 0 {name=xtg_outp_off3}
C {lab_pin.sym} -260 -640 0 0 {name=la_outp_off3 lab=outp}
C {lab_pin.sym} -140 -640 0 1 {name=lb_outp_off3 lab=vcm}
C {lab_pin.sym} -220 -680 0 0 {name=lk_outp_off3 lab=vss}
C {lab_pin.sym} -180 -680 0 1 {name=lkb_outp_off3 lab=vdd}
C {lab_pin.sym} -220 -600 0 0 {name=ld_outp_off3 lab=vdd}
C {lab_pin.sym} -180 -600 0 1 {name=ls_outp_off3 lab=vss}
C {capa.sym} -1400 -480 0 0 {name=c_chp value=2.5p}
C {lab_pin.sym} -1400 -510 0 0 {name=lp_c_chp lab=chp_out}
C {lab_pin.sym} -1400 -450 0 0 {name=lm_c_chp lab=chp_sum}
C {capa.sym} -1240 -480 0 0 {name=c_csp value=0.5p}
C {lab_pin.sym} -1240 -510 0 0 {name=lp_c_csp lab=csp_sum}
C {lab_pin.sym} -1240 -450 0 0 {name=lm_c_csp lab=csp_drv}
C {capa.sym} -1080 -480 0 0 {name=c_nsp value=0.5p}
C {lab_pin.sym} -1080 -510 0 0 {name=lp_c_nsp lab=nsp}
C {lab_pin.sym} -1080 -450 0 0 {name=lm_c_nsp lab=vcm}
C {capa.sym} -920 -480 0 0 {name=c_cmp value=0.25p}
C {lab_pin.sym} -920 -510 0 0 {name=lp_c_cmp lab=outp}
C {lab_pin.sym} -920 -450 0 0 {name=lm_c_cmp lab=cmc}
C {capa.sym} -760 -480 0 0 {name=c_wirep value=20f}
C {lab_pin.sym} -760 -510 0 0 {name=lp_c_wirep lab=outp}
C {lab_pin.sym} -760 -450 0 0 {name=lm_c_wirep lab=vss}
C {capa.sym} -600 -480 0 0 {name=c_topp value=0.15p}
C {lab_pin.sym} -600 -510 0 0 {name=lp_c_topp lab=sump}
C {lab_pin.sym} -600 -450 0 0 {name=lm_c_topp lab=vss}
C {capa.sym} -440 -480 0 0 {name=c_routep value=19.3f}
C {lab_pin.sym} -440 -510 0 0 {name=lp_c_routep lab=sump}
C {lab_pin.sym} -440 -450 0 0 {name=lm_c_routep lab=vss}
C {ind.sym} -280 -480 0 0 {name=l_dmp value=1e12}
C {lab_pin.sym} -280 -510 0 0 {name=lp_l_dmp lab=outn}
C {lab_pin.sym} -280 -450 0 0 {name=lm_l_dmp lab=sump}
C {capa.sym} -120 -480 0 0 {name=c_route value=7.33f}
C {lab_pin.sym} -120 -510 0 0 {name=lp_c_route lab=sump}
C {lab_pin.sym} -120 -450 0 0 {name=lm_c_route lab=sumn}
C {transmission_gate.sym} -1400 800 0 0 {name=xtg_chn_out}
C {lab_pin.sym} -1460 800 0 0 {name=la_chn_out lab=outp}
C {lab_pin.sym} -1340 800 0 1 {name=lb_chn_out lab=chn_out}
C {lab_pin.sym} -1420 760 0 0 {name=lk_chn_out lab=vdd}
C {lab_pin.sym} -1380 760 0 1 {name=lkb_chn_out lab=vss}
C {lab_pin.sym} -1420 840 0 0 {name=ld_chn_out lab=vdd}
C {lab_pin.sym} -1380 840 0 1 {name=ls_chn_out lab=vss}
C {transmission_gate.sym} -1200 800 0 0 {name=xtg_chn_sum}
C {lab_pin.sym} -1260 800 0 0 {name=la_chn_sum lab=sumn}
C {lab_pin.sym} -1140 800 0 1 {name=lb_chn_sum lab=chn_sum}
C {lab_pin.sym} -1220 760 0 0 {name=lk_chn_sum lab=vdd}
C {lab_pin.sym} -1180 760 0 1 {name=lkb_chn_sum lab=vss}
C {lab_pin.sym} -1220 840 0 0 {name=ld_chn_sum lab=vdd}
C {lab_pin.sym} -1180 840 0 1 {name=ls_chn_sum lab=vss}
C {transmission_gate.sym} -1000 800 0 0 {name=xtg_csn_sum}
C {lab_pin.sym} -1060 800 0 0 {name=la_csn_sum lab=sumn}
C {lab_pin.sym} -940 800 0 1 {name=lb_csn_sum lab=csn_sum}
C {lab_pin.sym} -1020 760 0 0 {name=lk_csn_sum lab=vdd}
C {lab_pin.sym} -980 760 0 1 {name=lkb_csn_sum lab=vss}
C {lab_pin.sym} -1020 840 0 0 {name=ld_csn_sum lab=vdd}
C {lab_pin.sym} -980 840 0 1 {name=ls_csn_sum lab=vss}
C {transmission_gate.sym} -800 800 0 0 {name=xtg_csn_drv}
C {lab_pin.sym} -860 800 0 0 {name=la_csn_drv lab=vcm}
C {lab_pin.sym} -740 800 0 1 {name=lb_csn_drv lab=csn_drv}
C {lab_pin.sym} -820 760 0 0 {name=lk_csn_drv lab=vdd}
C {lab_pin.sym} -780 760 0 1 {name=lkb_csn_drv lab=vss}
C {lab_pin.sym} -820 840 0 0 {name=ld_csn_drv lab=vdd}
C {lab_pin.sym} -780 840 0 1 {name=ls_csn_drv lab=vss}
C {transmission_gate.sym} -600 800 0 0 {name=xtg_nsn}
C {lab_pin.sym} -660 800 0 0 {name=la_nsn lab=outn}
C {lab_pin.sym} -540 800 0 1 {name=lb_nsn lab=nsn}
C {lab_pin.sym} -620 760 0 0 {name=lk_nsn lab=vdd}
C {lab_pin.sym} -580 760 0 1 {name=lkb_nsn lab=vss}
C {lab_pin.sym} -620 840 0 0 {name=ld_nsn lab=vdd}
C {lab_pin.sym} -580 840 0 1 {name=ls_nsn lab=vss}
C {transmission_gate.sym} -1400 640 0 0 {name=xtg_sumn_off1}
C {lab_pin.sym} -1460 640 0 0 {name=la_sumn_off1 lab=sumn}
C {lab_pin.sym} -1340 640 0 1 {name=lb_sumn_off1 lab=vcm}
C {lab_pin.sym} -1420 600 0 0 {name=lk_sumn_off1 lab=vss}
C {lab_pin.sym} -1380 600 0 1 {name=lkb_sumn_off1 lab=vdd}
C {lab_pin.sym} -1420 680 0 0 {name=ld_sumn_off1 lab=vdd}
C {lab_pin.sym} -1380 680 0 1 {name=ls_sumn_off1 lab=vss}
C {transmission_gate.sym} -1200 640 0 0 {name=xtg_sumn_off2}
C {lab_pin.sym} -1260 640 0 0 {name=la_sumn_off2 lab=sumn}
C {lab_pin.sym} -1140 640 0 1 {name=lb_sumn_off2 lab=vcm}
C {lab_pin.sym} -1220 600 0 0 {name=lk_sumn_off2 lab=vss}
C {lab_pin.sym} -1180 600 0 1 {name=lkb_sumn_off2 lab=vdd}
C {lab_pin.sym} -1220 680 0 0 {name=ld_sumn_off2 lab=vdd}
C {lab_pin.sym} -1180 680 0 1 {name=ls_sumn_off2 lab=vss}
C {transmission_gate.sym} -1000 640 0 0 {name=xtg_sumn_off3}
C {lab_pin.sym} -1060 640 0 0 {name=la_sumn_off3 lab=sumn}
C {lab_pin.sym} -940 640 0 1 {name=lb_sumn_off3 lab=vcm}
C {lab_pin.sym} -1020 600 0 0 {name=lk_sumn_off3 lab=vss}
C {lab_pin.sym} -980 600 0 1 {name=lkb_sumn_off3 lab=vdd}
C {lab_pin.sym} -1020 680 0 0 {name=ld_sumn_off3 lab=vdd}
C {lab_pin.sym} -980 680 0 1 {name=ls_sumn_off3 lab=vss}
C {transmission_gate.sym} -800 640 0 0 {name=xtg_sumn_off4}
C {lab_pin.sym} -860 640 0 0 {name=la_sumn_off4 lab=sumn}
C {lab_pin.sym} -740 640 0 1 {name=lb_sumn_off4 lab=vcm}
C {lab_pin.sym} -820 600 0 0 {name=lk_sumn_off4 lab=vss}
C {lab_pin.sym} -780 600 0 1 {name=lkb_sumn_off4 lab=vdd}
C {lab_pin.sym} -820 680 0 0 {name=ld_sumn_off4 lab=vdd}
C {lab_pin.sym} -780 680 0 1 {name=ls_sumn_off4 lab=vss}
C {transmission_gate.sym} -600 640 0 0 {name=xtg_outn_off1}
C {lab_pin.sym} -660 640 0 0 {name=la_outn_off1 lab=outn}
C {lab_pin.sym} -540 640 0 1 {name=lb_outn_off1 lab=vcm}
C {lab_pin.sym} -620 600 0 0 {name=lk_outn_off1 lab=vss}
C {lab_pin.sym} -580 600 0 1 {name=lkb_outn_off1 lab=vdd}
C {lab_pin.sym} -620 680 0 0 {name=ld_outn_off1 lab=vdd}
C {lab_pin.sym} -580 680 0 1 {name=ls_outn_off1 lab=vss}
C {transmission_gate.sym} -400 640 0 0 {name=xtg_outn_off2}
C {lab_pin.sym} -460 640 0 0 {name=la_outn_off2 lab=outn}
C {lab_pin.sym} -340 640 0 1 {name=lb_outn_off2 lab=vcm}
C {lab_pin.sym} -420 600 0 0 {name=lk_outn_off2 lab=vss}
C {lab_pin.sym} -380 600 0 1 {name=lkb_outn_off2 lab=vdd}
C {lab_pin.sym} -420 680 0 0 {name=ld_outn_off2 lab=vdd}
C {lab_pin.sym} -380 680 0 1 {name=ls_outn_off2 lab=vss}
C {transmission_gate.sym} -200 640 0 0 {name=xtg_outn_off3}
C {lab_pin.sym} -260 640 0 0 {name=la_outn_off3 lab=outn}
C {lab_pin.sym} -140 640 0 1 {name=lb_outn_off3 lab=vcm}
C {lab_pin.sym} -220 600 0 0 {name=lk_outn_off3 lab=vss}
C {lab_pin.sym} -180 600 0 1 {name=lkb_outn_off3 lab=vdd}
C {lab_pin.sym} -220 680 0 0 {name=ld_outn_off3 lab=vdd}
C {lab_pin.sym} -180 680 0 1 {name=ls_outn_off3 lab=vss}
C {capa.sym} -1400 480 0 0 {name=c_chn value=2.5p}
C {lab_pin.sym} -1400 450 0 0 {name=lp_c_chn lab=chn_out}
C {lab_pin.sym} -1400 510 0 0 {name=lm_c_chn lab=chn_sum}
C {capa.sym} -1240 480 0 0 {name=c_csn value=0.5p}
C {lab_pin.sym} -1240 450 0 0 {name=lp_c_csn lab=csn_sum}
C {lab_pin.sym} -1240 510 0 0 {name=lm_c_csn lab=csn_drv}
C {capa.sym} -1080 480 0 0 {name=c_nsn value=0.5p}
C {lab_pin.sym} -1080 450 0 0 {name=lp_c_nsn lab=nsn}
C {lab_pin.sym} -1080 510 0 0 {name=lm_c_nsn lab=vcm}
C {capa.sym} -920 480 0 0 {name=c_cmn value=0.25p}
C {lab_pin.sym} -920 450 0 0 {name=lp_c_cmn lab=outn}
C {lab_pin.sym} -920 510 0 0 {name=lm_c_cmn lab=cmc}
C {capa.sym} -760 480 0 0 {name=c_wiren value=20f}
C {lab_pin.sym} -760 450 0 0 {name=lp_c_wiren lab=outn}
C {lab_pin.sym} -760 510 0 0 {name=lm_c_wiren lab=vss}
C {capa.sym} -600 480 0 0 {name=c_topn value=0.15p}
C {lab_pin.sym} -600 450 0 0 {name=lp_c_topn lab=sumn}
C {lab_pin.sym} -600 510 0 0 {name=lm_c_topn lab=vss}
C {capa.sym} -440 480 0 0 {name=c_routen value=19.3f}
C {lab_pin.sym} -440 450 0 0 {name=lp_c_routen lab=sumn}
C {lab_pin.sym} -440 510 0 0 {name=lm_c_routen lab=vss}
C {ind.sym} -280 480 0 0 {name=l_dmn value=1e12}
C {lab_pin.sym} -280 450 0 0 {name=lp_l_dmn lab=outp}
C {lab_pin.sym} -280 510 0 0 {name=lm_l_dmn lab=sumn}
C {code_shown.sym} 900 -1000 0 0 {name=control only_toplevel=true value="
.nodeset v(outp)=1.5 v(outn)=1.5 v(cmc)=0.8
.control
set numdgt=12
set wr_singlescale
set wr_vecnames

op
wrnodev ota_ac_nodes.txt
let idd_ma = -i(vsupply) * 1000
let op_outp = v(outp)
let op_outn = v(outn)
let op_sump = v(sump)
let op_sumn = v(sumn)
let op_cmc = v(cmc)
let op_vbn = v(vbn)
print idd_ma
print idd_ma op_outp op_outn op_sump op_sumn op_cmc op_vbn > ota_ac_op.txt

* differential voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 1 10g
let vf = v(inp) - v(inn)
let vr = v(sump) - v(sumn)
let vo = v(outp) - v(outn)
let vc = (v(inp) + v(inn)) / 2
wrdata ota_ac_dm_v.txt vf vr vo vc

* differential current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjn[acphase] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1 10g
let iz = 0 * v(sump) + (@iinjp[acreal] - @iinjn[acreal] + j(1) * (@iinjp[acimag] - @iinjn[acimag])) / 2
let iff = (i(vinjn) - i(vinjp)) / 2
wrdata ota_ac_dm_i.txt iz iff

* common-mode voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjn[acphase] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 40 1 10g
let vf = v(inp) - v(inn)
let vc = (v(inp) + v(inn)) / 2
let vo = v(outp) - v(outn)
wrdata ota_ac_cm_v.txt vf vc vo
.endc
"}
