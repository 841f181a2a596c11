buffer_step: DUM for 500 ns after a 50 mV step of OUT around {vout}, in the four UP/DN states
* ======================================================================
* buffer_step.sp   overshoot and remaining ringing of the DUM buffer
* ======================================================================
* One instance a state (idle, UP only, DN only, both) on one OUT source.
* Overshoot is DUM's peak over the step's final value, as a share of the
* step; ringing is the largest |V(DUM) - V(OUT)| over the last 100 ns.

.param low  = 'vout - 0.025'
.param high = 'vout + 0.025'

Vdd  vdd 0 {vdd}
Vout out 0 pwl(0 {low} 20n {low} 21n {high})

Iref0 vdd iref0 dc 5u
X0    vdd 0 0 0 iref0 out dum0 charge_pump
Iref1 vdd iref1 dc 5u
X1    vdd 0 vdd 0 iref1 out dum1 charge_pump
Iref2 vdd iref2 dc 5u
X2    vdd 0 0 vdd iref2 out dum2 charge_pump
Iref3 vdd iref3 dc 5u
X3    vdd 0 vdd vdd iref3 out dum3 charge_pump

.tran 1n 500n

.meas tran peak0 max v(dum0) from=21n to=500n
.meas tran peak1 max v(dum1) from=21n to=500n
.meas tran peak2 max v(dum2) from=21n to=500n
.meas tran peak3 max v(dum3) from=21n to=500n
.meas tran ring0 max par('abs(v(dum0) - v(out))') from=400n to=500n
.meas tran ring1 max par('abs(v(dum1) - v(out))') from=400n to=500n
.meas tran ring2 max par('abs(v(dum2) - v(out))') from=400n to=500n
.meas tran ring3 max par('abs(v(dum3) - v(out))') from=400n to=500n

* no overshoot at all reads 0
.meas tran buffer_overshoot_pct param='max(0, (max(max(peak0, peak1), max(peak2, peak3)) - high)/0.05*100)'
.meas tran buffer_ringing_mv param='max(max(ring0, ring1), max(ring2, ring3))*1000'

.end
