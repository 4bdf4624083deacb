v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_powerup  the ota from an unpowered start: supply and vcm ramp from 0 V with no initial condition} -560 -560 0 0 0.4 0.4 {}
T {ibias comes from a source that cannot pull its node above vdd; each output feeds the opposite input through 200 kOhm} -560 -500 0 0 0.25 0.25 {}
T {cmc follows the SC CMFB's law, vbn + Vocm - vcm} -560 -460 0 0 0.25 0.25 {}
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
C {vsource.sym} -400 -300 0 0 {name=vsupply value="dc \{vdd\} pwl(0 0 \{ramp\} \{vdd\})"}
C {lab_pin.sym} -400 -330 0 0 {name=lp_vsupply lab=vdd}
C {lab_pin.sym} -400 -270 0 0 {name=lm_vsupply lab=0}
C {vsource.sym} -280 -300 0 0 {name=vvss value=0}
C {lab_pin.sym} -280 -330 0 0 {name=lp_vvss lab=vss}
C {lab_pin.sym} -280 -270 0 0 {name=lm_vvss lab=0}
C {vsource.sym} -160 -300 0 0 {name=vvcm value="dc 1.5 pwl(0 0 \{ramp\} 1.5)"}
C {lab_pin.sym} -160 -330 0 0 {name=lp_vvcm lab=vcm}
C {lab_pin.sym} -160 -270 0 0 {name=lm_vvcm lab=0}
C {bsource.sym} -40 -300 0 0 {name=bibias VAR=I FUNC="20u * 0.5 * (1 + tanh((v(vdd) - v(ibias) - 0.15) / 0.04))"}
C {lab_pin.sym} -40 -330 0 1 {name=lp_bibias lab=vdd}
C {lab_pin.sym} -40 -270 0 1 {name=lm_bibias lab=ibias}
C {res.sym} 400 -200 0 0 {name=rfp value=200k m=1}
C {lab_pin.sym} 400 -230 0 1 {name=lp_rfp lab=outp}
C {lab_pin.sym} 400 -170 0 1 {name=lm_rfp lab=inn}
C {res.sym} 520 -200 0 0 {name=rfn value=200k m=1}
C {lab_pin.sym} 520 -230 0 1 {name=lp_rfn lab=outn}
C {lab_pin.sym} 520 -170 0 1 {name=lm_rfn lab=inp}
C {res.sym} 640 -200 0 0 {name=rcp value=200k m=1}
C {lab_pin.sym} 640 -230 0 1 {name=lp_rcp lab=inp}
C {lab_pin.sym} 640 -170 0 1 {name=lm_rcp lab=vcm}
C {res.sym} 760 -200 0 0 {name=rcn value=200k m=1}
C {lab_pin.sym} 760 -230 0 1 {name=lp_rcn lab=inn}
C {lab_pin.sym} 760 -170 0 1 {name=lm_rcn lab=vcm}
C {capa.sym} 400 0 0 0 {name=c_loadp value=2p m=1}
C {lab_pin.sym} 400 -30 0 1 {name=lp_c_loadp lab=outp}
C {lab_pin.sym} 400 30 0 1 {name=lm_c_loadp lab=vss}
C {capa.sym} 520 0 0 0 {name=c_loadn value=2p m=1}
C {lab_pin.sym} 520 -30 0 1 {name=lp_c_loadn lab=outn}
C {lab_pin.sym} 520 30 0 1 {name=lm_c_loadn lab=vss}
C {capa.sym} 640 0 0 0 {name=c_cmp value=0.25p m=1}
C {lab_pin.sym} 640 -30 0 1 {name=lp_c_cmp lab=outp}
C {lab_pin.sym} 640 30 0 1 {name=lm_c_cmp lab=cmc}
C {capa.sym} 760 0 0 0 {name=c_cmn value=0.25p m=1}
C {lab_pin.sym} 760 -30 0 1 {name=lp_c_cmn lab=outn}
C {lab_pin.sym} 760 30 0 1 {name=lm_c_cmn lab=cmc}
C {bsource.sym} 400 200 0 0 {name=bcmc VAR=V FUNC="v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)"}
C {lab_pin.sym} 400 170 0 0 {name=lp_bcmc lab=cmc}
C {lab_pin.sym} 400 230 0 0 {name=lm_bcmc lab=0}
C {code_shown.sym} 900 -560 0 0 {name=control only_toplevel=true value="
.param ramp=10u
.csparam ramp_s=\{ramp\}
.csparam stop_s=\{ramp + 20u\}
* gear at reltol 1e-4: with the trapezoidal rule, or gear at 1e-3, runs stop on a time step too small as the bias snaps on
.option method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* the operating point from ngspice's own start, with the supply and vcm at their dc values
op
let idd_op = -i(vsupply)
let vbtc_op = v(xota.vbtc)
let vdd_op = v(vdd)
let ibias_op = v(ibias)
let ramp_end = ramp_s
let stop_end = stop_s
print idd_op vbtc_op vdd_op ibias_op ramp_end stop_end > ota_powerup_op.txt

* the ramp from 0 V: the sources' values at time 0 give the all-zero start
tran 10n $&stop_s 0 50n
let idd = -i(vsupply)
let vbtc = v(xota.vbtc)
let vsup = v(vdd)
wrdata ota_powerup_tran.txt idd vbtc vsup
.endc
"}
