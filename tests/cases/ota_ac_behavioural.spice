* ota stand-in for the ota_ac bench: two poles (A0 = 1e5 at 2 kHz and 600 MHz), 1.5 mA of supply,
* and one real MOS in each boosting loop, whose gate is the net that the post script breaks
.subckt ota inp inn outp outn cmc vbn ibias vdd vss

* differential path
cinp inp vss 50f
cinn inn vss 50f
gin vss first inp inn 1m
rfirst first vss 100meg
cfirst first vss 0.795775p
ebuffer second_in vss first vss 1
rsecond second_in second 1k
csecond second vss 0.265258p

* outputs about a common mode that rises as cmc falls below vbn
bcommon common vss V = 1.5 + 10 * (v(vbn) - v(cmc))
eoutp outp_in common second vss 0.5
eoutn outn_in common second vss -0.5
routp outp_in outp 10
routn outn_in outn 10

* bias and supply
vbias_n vbn vss 0.8
vbias_in ibias vss 0.6
isupply vdd vss 1.5m

* boosting loops: a source follower senses the net, and an inverting gain of 100 with two poles
* drives it back
xmpa vss gpa spa vdd sg13_hv_pmos w=10u l=0.45u ng=1 m=1
ipa vdd spa 50u
epa_gain pa_x pa_bias pa_ref spa 100
vpa_bias pa_bias vss 1.0
vpa_ref pa_ref vss 2.2
rpa_1 pa_x pa_m 1k
cpa_1 pa_m vss 31.831p
epa_buffer pa_y vss pa_m vss 1
rpa_2 pa_y gpa 1k
cpa_2 gpa vss 0.198944p

xmpb vss gpb spb vdd sg13_hv_pmos w=10u l=0.45u ng=1 m=1
ipb vdd spb 50u
epb_gain pb_x pb_bias pb_ref spb 100
vpb_bias pb_bias vss 1.0
vpb_ref pb_ref vss 2.2
rpb_1 pb_x pb_m 1k
cpb_1 pb_m vss 31.831p
epb_buffer pb_y vss pb_m vss 1
rpb_2 pb_y gpb 1k
cpb_2 gpb vss 0.132629p

xmna vdd gna sna vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
ina sna vss 50u
ena_gain na_x na_bias na_ref sna 100
vna_bias na_bias vss 2.0
vna_ref na_ref vss 1.0
rna_1 na_x na_m 1k
cna_1 na_m vss 31.831p
ena_buffer na_y vss na_m vss 1
rna_2 na_y gna 1k
cna_2 gna vss 0.099472p

xmnb vdd gnb snb vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
inb snb vss 50u
enb_gain nb_x nb_bias nb_ref snb 100
vnb_bias nb_bias vss 2.0
vnb_ref nb_ref vss 1.0
rnb_1 nb_x nb_m 1k
cnb_1 nb_m vss 31.831p
enb_buffer nb_y vss nb_m vss 1
rnb_2 nb_y gnb 1k
cnb_2 gnb vss 0.049736p
.ends
