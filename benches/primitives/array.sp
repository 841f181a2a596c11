array: extracted charge pump arrays, output current over reference current against the finger ratio
* ======================================================================
* array.sp   charge pump array ratio error, cp_array_p and cp_array_n
* ======================================================================
* Each reference runs at the pump's 2.5 uA a finger. A VCVS holds each
* output drain at its reference's drain, and 0 V sources read the currents.
* Each cascode gate comes from a long diode of the pump's own generator size
* fed at two finger currents, so that its level follows the corner as the
* pump's does. A fixed level that suits tt turns a reference off at ss_cold.

* finger counts of the cells' netlists; the hand check compares its own
* reading of the netlists with the ratios printed below
.param finger      = 2.5u
.param pr_fingers  = 4
.param ps_fingers  = 20
.param nr_fingers  = 2
.param nf_fingers  = 4
.param ns_fingers  = 20
.param gen_fingers = 2

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------
* cp_array_p (VDD PBIAS PCAS X NCAS pr xs pg)
* ----------------------------------------------------------------------

Iref_p   ref_p 0 dc {pr_fingers*finger}
Vref_p   pbias_p ref_p 0
Igen_p   pcas_p 0 dc {gen_fingers*finger}
Xgen_p   pcas_p pcas_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 m=2 mult=2
Xp       vdd pbias_p pcas_p x_p feed_p pr_p xs_p pg_p cp_array_p
Ehold_p  hold_p 0 pbias_p 0 1
Vout_p   x_p hold_p 0
Vfeed_p  feed_p 0 0.9

* ----------------------------------------------------------------------
* cp_array_n (VSS IREF NCAS PBIAS Y PCAS nr nf ys ng)
* ----------------------------------------------------------------------

Iref_n   vdd iref_n dc {nr_fingers*finger}
Igen_n   vdd ncas_n dc {gen_fingers*finger}
Xgen_n   ncas_n ncas_n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=1 m=2 mult=2
Xn       0 iref_n ncas_n pbias_n y_n feed_n nr_n nf_n ys_n ng_n cp_array_n
Ebias_n  bias_n 0 iref_n 0 1
Vbias_n  bias_n pbias_n 0
Ehold_n  hold_n 0 pbias_n 0 1
Vout_n   hold_n y_n 0
Vfeed_n  feed_n 0 0.9

.tran 1n 100n

* ----------------------------------------------------------------------
* Currents and ratios
* ----------------------------------------------------------------------

.meas tran i_ref_p  avg i(vref_p)  from=50n to=100n
.meas tran i_out_p  avg i(vout_p)  from=50n to=100n
.meas tran i_feed_n avg i(vbias_n) from=50n to=100n
.meas tran i_out_n  avg i(vout_n)  from=50n to=100n

.meas tran p_reference_ua  param='abs(i_ref_p)*1e6'
.meas tran p_out_ua        param='abs(i_out_p)*1e6'
.meas tran p_ratio         param='p_out_ua/p_reference_ua'
.meas tran p_finger_ratio  param='ps_fingers/pr_fingers'
.meas tran n_feed_ua       param='abs(i_feed_n)*1e6'
.meas tran n_out_ua        param='abs(i_out_n)*1e6'
.meas tran n_ratio         param='n_out_ua/n_feed_ua'
.meas tran n_finger_ratio  param='ns_fingers/nf_fingers'

.meas tran p_ratio_error_pct param='abs(p_ratio/p_finger_ratio - 1)*100'
.meas tran n_ratio_error_pct param='abs(n_ratio/n_finger_ratio - 1)*100'

* ----------------------------------------------------------------------
* Headroom of the source devices under their cascodes
* ----------------------------------------------------------------------

.meas tran p_reference_vsd_mv avg par('(v(vdd) - v(pr_p))*1e3') from=50n to=100n
.meas tran p_source_vsd_mv    avg par('(v(vdd) - v(xs_p))*1e3') from=50n to=100n
.meas tran n_reference_vds_mv avg par('v(nr_n)*1e3')            from=50n to=100n
.meas tran n_feed_vds_mv      avg par('v(nf_n)*1e3')            from=50n to=100n
.meas tran n_sink_vds_mv      avg par('v(ys_n)*1e3')            from=50n to=100n

.end
