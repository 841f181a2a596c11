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

.csparam final = 'high'

.tran 1n 500n

.control
run

* an aborted run ends without an error status, so the deck quits with no
* figure unless the run reached its stop time, where the last windows
* end, allowing 1 fs for rounding; a run that saved no time point keeps
* the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 500n
  echo buffer_step ended at $&last s before its stop time or the end of a window
  quit 1
end

meas tran peak0 max v(dum0) from=21n to=500n
meas tran peak1 max v(dum1) from=21n to=500n
meas tran peak2 max v(dum2) from=21n to=500n
meas tran peak3 max v(dum3) from=21n to=500n
let gap0 = abs(v(dum0) - v(out))
let gap1 = abs(v(dum1) - v(out))
let gap2 = abs(v(dum2) - v(out))
let gap3 = abs(v(dum3) - v(out))
meas tran ring0 max gap0 from=400n to=500n
meas tran ring1 max gap1 from=400n to=500n
meas tran ring2 max gap2 from=400n to=500n
meas tran ring3 max gap3 from=400n to=500n

* no overshoot at all reads 0
let buffer_overshoot_pct = max(0, (max(max(peak0, peak1), max(peak2, peak3)) - final) / 0.05 * 100)
let buffer_ringing_mv = max(max(ring0, ring1), max(ring2, ring3)) * 1000
print buffer_overshoot_pct buffer_ringing_mv
.endc

.end
