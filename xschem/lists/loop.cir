.note Reference stage, injection crossbar, phase detector and charge pump of the multiplier.
.note Only the rise of ref reaches the ring. Inside a window of a quarter period either side of cell 7's rise,
.note cell 0's inputs take the replica's outputs and the mirror dummy's take cell 7's; outside it they swap back,
.note so cell 7 and the replica always carry the inputs of one delay cell.
.pins vdd:inout vss:inout ref:in inject:in hold:in q1:in q3:in q5:in e7:in er:in qb7:in qbr:in p7:in n7:in rp:in rn:in vbn:in xr:out xrb:out m0p:out m0n:out dmp:out dmn:out vctl:out
* REFERENCE STAGE
* the replica's true input follows its complement through one more
* inverter, so that its two halves switch in the order of a ring cell's
Mref_pa xn ref vdd vdd pfet_01v8 W=0.84 L=0.15
Mref_pb xn inject vdd vdd pfet_01v8 W=0.84 L=0.15
Mref_na xn ref ref_m vss nfet_01v8 W=0.84 L=0.15
Mref_nb ref_m inject vss vss nfet_01v8 W=0.84 L=0.15
Mrefb_p xrb xn vdd vdd pfet_01v8 W=0.84 L=0.15
Mrefb_n xrb xn vss vss nfet_01v8 W=0.42 L=0.15
Mrefc_p xr xrb vdd vdd pfet_01v8 W=0.84 L=0.15
Mrefc_n xr xrb vss vss nfet_01v8 W=0.42 L=0.15
* RUN
Minj_p injb inject vdd vdd pfet_01v8 W=0.84 L=0.15
Minj_n injb inject vss vss nfet_01v8 W=0.42 L=0.15
Mrun_pa run_m injb vdd vdd pfet_01v8 W=1.68 L=0.15
Mrun_pb run hold run_m vdd pfet_01v8 W=1.68 L=0.15
Mrun_na run injb vss vss nfet_01v8 W=0.42 L=0.15
Mrun_nb run hold vss vss nfet_01v8 W=0.42 L=0.15
* CROSSBAR WINDOW
Mwin_pa winb q3 vdd vdd pfet_01v8 W=0.84 L=0.15
Mwin_pb winb inject vdd vdd pfet_01v8 W=0.84 L=0.15
Mwin_na winb q3 win_m vss nfet_01v8 W=0.84 L=0.15
Mwin_nb win_m inject vss vss nfet_01v8 W=0.84 L=0.15
Mwinv_p win winb vdd vdd pfet_01v8 W=0.84 L=0.15
Mwinv_n win winb vss vss nfet_01v8 W=0.42 L=0.15
* CROSSBAR
Mx0p_rn rp win m0p vss nfet_01v8 W=0.42 L=0.15
Mx0p_rp rp winb m0p vdd pfet_01v8 W=0.42 L=0.15
Mx0p_an p7 winb m0p vss nfet_01v8 W=0.42 L=0.15
Mx0p_ap p7 win m0p vdd pfet_01v8 W=0.42 L=0.15
Mx0n_rn rn win m0n vss nfet_01v8 W=0.42 L=0.15
Mx0n_rp rn winb m0n vdd pfet_01v8 W=0.42 L=0.15
Mx0n_an n7 winb m0n vss nfet_01v8 W=0.42 L=0.15
Mx0n_ap n7 win m0n vdd pfet_01v8 W=0.42 L=0.15
Mxdp_an p7 win dmp vss nfet_01v8 W=0.42 L=0.15
Mxdp_ap p7 winb dmp vdd pfet_01v8 W=0.42 L=0.15
Mxdp_rn rp winb dmp vss nfet_01v8 W=0.42 L=0.15
Mxdp_rp rp win dmp vdd pfet_01v8 W=0.42 L=0.15
Mxdn_an n7 win dmn vss nfet_01v8 W=0.42 L=0.15
Mxdn_ap n7 winb dmn vdd pfet_01v8 W=0.42 L=0.15
Mxdn_rn rn winb dmn vss nfet_01v8 W=0.42 L=0.15
Mxdn_rp rn win dmn vdd pfet_01v8 W=0.42 L=0.15
* DETECTOR WINDOW
* two steps either side of cell 7's rise
Mdet_pa detb q5 vdd vdd pfet_01v8 W=0.84 L=0.15
Mdet_pb detb q1 vdd vdd pfet_01v8 W=0.84 L=0.15
Mdet_pc detb run vdd vdd pfet_01v8 W=0.84 L=0.15
Mdet_na detb q5 det_m1 vss nfet_01v8 W=1.26 L=0.15
Mdet_nb det_m1 q1 det_m2 vss nfet_01v8 W=1.26 L=0.15
Mdet_nc det_m2 run vss vss nfet_01v8 W=1.26 L=0.15
Mdetv_p det detb vdd vdd pfet_01v8 W=0.84 L=0.15
Mdetv_n det detb vss vss nfet_01v8 W=0.42 L=0.15
* PHASE DETECTOR
* up from the replica's fast node (qbr falls) until cell 7's slow node (e7 rises);
* down from cell 7's fast node (qb7 falls) until the replica's slow node (er rises)
Mup_pa up_m1 detb vdd vdd pfet_01v8 W=2.52 L=0.15
Mup_pb up_m2 qbr up_m1 vdd pfet_01v8 W=2.52 L=0.15
Mup_pc up e7 up_m2 vdd pfet_01v8 W=2.52 L=0.15
Mup_na up detb vss vss nfet_01v8 W=0.42 L=0.15
Mup_nb up qbr vss vss nfet_01v8 W=0.42 L=0.15
Mup_nc up e7 vss vss nfet_01v8 W=0.42 L=0.15
Mdn_pa dn_m1 detb vdd vdd pfet_01v8 W=2.52 L=0.15
Mdn_pb dn_m2 qb7 dn_m1 vdd pfet_01v8 W=2.52 L=0.15
Mdn_pc dn er dn_m2 vdd pfet_01v8 W=2.52 L=0.15
Mdn_na dn detb vss vss nfet_01v8 W=0.42 L=0.15
Mdn_nb dn qb7 vss vss nfet_01v8 W=0.42 L=0.15
Mdn_nc dn er vss vss nfet_01v8 W=0.42 L=0.15
* CHARGE PUMP
* each source runs all the time and is steered to vctl or to the dump node,
* which a follower holds at vctl, so the sources' drains never swing. Both
* sources are copies of the NMOS starving current, the up source through
* an lvt mirror, since a PMOS on vbp would sit in triode with its drain at
* vctl. vctl sits near vbn, where only lvt PMOS switches conduct at 1.71 V
* and -40 C, so all four switches are lvt PMOS.
Mupi_p upb up vdd vdd pfet_01v8 W=0.84 L=0.15
Mupi_n upb up vss vss nfet_01v8 W=0.42 L=0.15
Mdni_p dnb dn vdd vdd pfet_01v8 W=0.84 L=0.15
Mdni_n dnb dn vss vss nfet_01v8 W=0.42 L=0.15
Mpu_ref pur vbn vss vss nfet_01v8 W=0.42 L=18
Mpu_d pur pur vdd vdd pfet_01v8_lvt W=1 L=4
Mpu_c pu pur vdd vdd pfet_01v8_lvt W=1 L=4 mult=3
Mpu_on vctl upb pu vdd pfet_01v8_lvt W=0.42 L=0.35
Mpu_off dump up pu vdd pfet_01v8_lvt W=0.42 L=0.35
Mpd_c pd vbn vss vss nfet_01v8 W=0.42 L=6
Mpd_on pd dnb vctl vdd pfet_01v8_lvt W=0.42 L=0.35
Mpd_off pd dn dump vdd pfet_01v8_lvt W=0.42 L=0.35
* DUMP FOLLOWER
Mf_t ft vbn vss vss nfet_01v8 W=0.42 L=6
Mf_a fa vctl ft vss nfet_01v8_lvt W=2 L=0.5
Mf_b dump dump ft vss nfet_01v8_lvt W=2 L=0.5
Mf_ma fa fa vdd vdd pfet_01v8_lvt W=1 L=1
Mf_mb dump fa vdd vdd pfet_01v8_lvt W=1 L=1
* LOOP CAPACITOR AND PRESET
Cloop vctl vbn cap_mim_m3_1 W=8 L=8
Mpreset vctl run vbn vdd pfet_01v8_lvt W=0.84 L=0.35
