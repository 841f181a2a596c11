skew_step: charge pump starting to pump at 625 MHz with 400 ps UP and 200 ps DN pulses, OUT held at {vout}
* ======================================================================
* skew_step.sp   skew error while DUM settles after the step of skew
* ======================================================================
* As tran, with UP high for 400 ps (50% points) from the same leading
* edge as DN's 200 ps. The net charge of a cycle is compared with
* I_UP 400 ps - I_DN 200 ps from the two operating points. The run
* starts from the idle operating point, so DUM's buffer is still taking
* up the new mean current of DUM (about 100 ns) while cycles 6 to 10 are
* measured. The steady figure is the skew bench's.

.csparam high = 'vdd'

Vdd   vdd  0 {vdd}
Iref  vdd  iref dc 5u
Vout  out  0 {vout}
Vup   up   uph pulse(0 {vdd} 0.5n 30p 30p 370p 1.6n)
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

tran 1p 16.2n 0 2p

* an aborted run ends without an error status and a window past its end
* reads 0, so the deck quits with no figure unless the run reached its stop
* time and the end of its last window (16.1 ns), allowing 1 fs for
* rounding; a run that saved no time point keeps the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 16.2n or last lt 16.1n
  echo skew_step ended at $&last s before its stop time or the end of a window
  quit 1
end

let i_up = $i_up
let i_dn = $i_dn
let current = (i_up + i_dn) / 2
meas tran charge integ vout#branch from=8.1n to=16.1n

let expected = i_up * 400e-12 - i_dn * 200e-12
let skew_step_charge_fc = (charge / 5 - expected) * 1e15
let skew_step_error_ps = abs(charge / 5 - expected) / current * 1e12
print skew_step_error_ps skew_step_charge_fc
.endc

.end
