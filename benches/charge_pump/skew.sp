skew: charge pump pumping at 625 MHz with 400 ps UP and 200 ps DN pulses, OUT held at {vout}
* ======================================================================
* skew.sp   net charge against the held currents times the pulse widths
* ======================================================================
* As tran, with UP high for 400 ps (50% points) from the same leading
* edge as DN's 200 ps. The net charge of a cycle is compared with
* I_UP 400 ps - I_DN 200 ps from the two operating points.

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
let i_up = $i_up
let i_dn = $i_dn
let current = (i_up + i_dn) / 2
meas tran charge integ vout#branch from=8.1n to=16.1n

let expected = i_up * 400e-12 - i_dn * 200e-12
let skew_charge_fc = (charge / 5 - expected) * 1e15
let skew_error_ps = abs(charge / 5 - expected) / current * 1e12
print skew_error_ps skew_charge_fc
.endc

.end
