buffer: DUM against OUT in the four UP/DN states, over the output range
* ======================================================================
* buffer.sp   largest |V(DUM) - V(OUT)| in each state
* ======================================================================
* One instance, four slow ramps of OUT between 0.43 and 1.37 V at 5 mV/us:
* idle (up), UP only (down), DN only (up) and both (down). Each state is
* judged from 0.45 to 1.35 V. The buffer lags such a ramp by about 0.2 mV,
* which the figure keeps.

Vdd  vdd  0 {vdd}
Iref vdd  iref dc 5u
Vout out  0 pwl(0 0.43 2u 0.43 190u 1.37 200u 1.37 388u 0.43 398u 0.43 586u 1.37 596u 1.37 784u 0.43)
Vup  up   0 pwl(0 0 193u 0 193.03u {vdd} 391u {vdd} 391.03u 0 589u 0 589.03u {vdd})
Vdn  dn   0 pwl(0 0 391u 0 391.03u {vdd})

Xdut vdd 0 up dn iref out dum charge_pump

.tran 0.5u 784u 0 0.5u

.control
run

* an aborted run ends without an error status, so the deck quits with no
* figure unless the run reached its stop time and the end of its last
* window (780 us), allowing 1 fs for rounding; a run that saved no time
* point keeps the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 784u or last lt 780u
  echo buffer ended at $&last s before its stop time or the end of a window
  quit 1
end

* OUT passes 0.45 and 1.35 V 4 us into and before the end of each ramp
let gap = abs(v(dum) - v(out)) * 1000
meas tran tracking_idle_mv max gap from=6u to=186u
meas tran tracking_up_mv max gap from=204u to=384u
meas tran tracking_dn_mv max gap from=402u to=582u
meas tran tracking_both_mv max gap from=600u to=780u
let tracking_mv = max(max(tracking_idle_mv, tracking_up_mv), max(tracking_dn_mv, tracking_both_mv))
print tracking_mv
.endc

.end
