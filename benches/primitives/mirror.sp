mirror: extracted 1:4 mirrors, output held at the reference's drain voltage
* ======================================================================
* mirror.sp   1:4 mirror ratio error, nfet_01v8 and pfet_01v8
* ======================================================================
* 10 uA into each reference; a VCVS holds the output at the reference's
* drain, and a 0 V source reads the output current.

Vdd vdd 0 {vdd}

* nfet_01v8 mirror (IN OUT S B)
Iref_n vdd in_n dc 10u
Xn in_n out_n 0 0 sweep_mirror_nfet_01v8_w1_l0p5_x4_nf2_r1_d1
Ehold_n hold_n 0 in_n 0 1
Vout_n hold_n out_n 0

* pfet_01v8 mirror (IN OUT S B)
Iref_p in_p 0 dc 10u
Xp in_p out_p vdd vdd sweep_mirror_pfet_01v8_w1_l0p5_x4_nf2_r1_d1
Ehold_p hold_p 0 in_p 0 1
Vout_p hold_p out_p 0

.tran 1n 100n

.meas tran i_n avg i(vout_n) from=50n to=100n
.meas tran i_p avg i(vout_p) from=50n to=100n
.meas tran nfet_out_ua param='abs(i_n)*1e6'
.meas tran pfet_out_ua param='abs(i_p)*1e6'
.meas tran nfet_ratio param='nfet_out_ua/10'
.meas tran pfet_ratio param='pfet_out_ua/10'
.meas tran nfet_ratio_error_pct param='abs(nfet_ratio/4 - 1)*100'
.meas tran pfet_ratio_error_pct param='abs(pfet_ratio/4 - 1)*100'

.end
