tran_ideal: charge pump pumping at 625 MHz with equal 200 ps UP and DN pulses from ideal sources, OUT held at {vout}
* ======================================================================
* tran_ideal.sp   timing error from ideal 30 ps edges, cycles 6 to 10
* ======================================================================
* I_UP and I_DN come from two operating points of the same instance, with
* UP alone and DN alone held high through the series hold sources. The
* transient starts from the operating point with both low, settles for 5
* cycles and measures the next 5, from 0.4 ns before a leading edge to
* 0.4 ns before the one after them. IREF is fed from VDD, so the VDD
* source carries it. A charge into OUT reads positive.

.csparam high = 'vdd'

Vdd   vdd  0 {vdd}
Iref  vdd  iref dc 5u
Vout  out  0 {vout}
Vup   up   uph pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)
Vuph  uph  0 0
Vdn   dn   dnh pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)
Vdnh  dnh  0 0

Xdut vdd 0 up dn iref out dum charge_pump

.control
* held currents
alter vuph dc = $&high
op
let i_held = vout#branch
set i_up = $&i_held
alter vuph dc = 0
alter vdnh dc = $&high
op
let i_held = -vout#branch
set i_dn = $&i_held
alter vdnh dc = 0

* the run ends past the last window so that no step lands on its edge
tran 1p 16.2n 0 2p

* an aborted run ends without an error status and a window past its end
* reads 0, so the deck quits with no figure unless the run reached its stop
* time and the end of its last window (16.1 ns), allowing 1 fs for
* rounding; a run that saved no time point keeps the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 16.2n or last lt 16.1n
  echo tran_ideal ended at $&last s before its stop time or the end of a window
  quit 1
end

let i_up = $i_up
let i_dn = $i_dn
let current = (i_up + i_dn) / 2
meas tran charge integ vout#branch from=8.1n to=16.1n
meas tran supply avg vdd#branch from=8.1n to=16.1n

* DUM against OUT where each measured leading edge starts
meas tran dum5 find v(dum) at=8.5n
meas tran dum6 find v(dum) at=10.1n
meas tran dum7 find v(dum) at=11.7n
meas tran dum8 find v(dum) at=13.3n
meas tran dum9 find v(dum) at=14.9n
let level = v(out)[0]
let dum = vector(5)
let dum[0] = dum5 - level
let dum[1] = dum6 - level
let dum[2] = dum7 - level
let dum[3] = dum8 - level
let dum[4] = dum9 - level

let net_charge_fc = charge / 5 * 1e15
let timing_error_ps = abs(charge / 5) / current * 1e12
let supply_ua = -supply * 1e6
let dum_step_mv = vecmax(abs(dum)) * 1000
let i_up_ua = i_up * 1e6
let i_dn_ua = i_dn * 1e6
print timing_error_ps supply_ua dum_step_mv net_charge_fc i_up_ua i_dn_ua
.endc

.end
