startup: charge pump powered up from 0 over {ramp} at OUT = 0.45, 0.9 and 1.35 V, then UP alone and DN alone
* ======================================================================
* startup.sp   power-up from 0 against the operating point
* ======================================================================
* One instance a level of OUT, each fed IREF by its own 1:1 pfet_01v8
* mirror at VDD. The operating points come from the sources' DC values.
* No figure is printed if the run ends before its stop time or its last
* window, or an operating point carries no current.

.csparam ramp = {ramp}
.csparam stop = 'ramp + 8.1u'
.csparam high = 'vdd'

Vdd  vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vup  up  uph pwl(0 0 '{ramp} + 4u' 0 '{ramp} + 4.03u' {vdd} '{ramp} + 6u' {vdd} '{ramp} + 6.03u' 0)
Vuph uph 0 0
Vdn  dn  dnh pwl(0 0 '{ramp} + 6u' 0 '{ramp} + 6.03u' {vdd})
Vdnh dnh 0 0

Vout0  out0  0   dc 0.45 pwl(0 0 {ramp} 0.45)
Iset0  ref0  0   dc 5u pwl(0 0 {ramp} 5u)
XMR0   ref0  ref0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
XMI0   iref0 ref0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
Xdut0  vdd 0 up dn iref0 out0 dum0 charge_pump

Vout1  out1  0   dc 0.9 pwl(0 0 {ramp} 0.9)
Iset1  ref1  0   dc 5u pwl(0 0 {ramp} 5u)
XMR1   ref1  ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
XMI1   iref1 ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
Xdut1  vdd 0 up dn iref1 out1 dum1 charge_pump

Vout2  out2  0   dc 1.35 pwl(0 0 {ramp} 1.35)
Iset2  ref2  0   dc 5u pwl(0 0 {ramp} 5u)
XMR2   ref2  ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
XMI2   iref2 ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
Xdut2  vdd 0 up dn iref2 out2 dum2 charge_pump

.control
* operating points with UP alone and DN alone high, kept through the power-up
alter vuph dc = $&high
op
let held = vout0#branch
set up_held0 = $&held
let held = vout1#branch
set up_held1 = $&held
let held = vout2#branch
set up_held2 = $&held
alter vuph dc = 0
alter vdnh dc = $&high
op
let held = -vout0#branch
set dn_held0 = $&held
let held = -vout1#branch
set dn_held1 = $&held
let held = -vout2#branch
set dn_held2 = $&held
alter vdnh dc = 0

* power-up from 0, printed in a thousand steps of the ramp or 10 ns
let step = max(ramp / 1000, 10e-9)
tran $&step $&stop uic
let up_held = vector(3)
let up_held[0] = $up_held0
let up_held[1] = $up_held1
let up_held[2] = $up_held2
let dn_held = vector(3)
let dn_held[0] = $dn_held0
let dn_held[1] = $dn_held1
let dn_held[2] = $dn_held2

* the stop time and the last window inside the run, and current in both
* operating points
let end_time = time[length(time) - 1]
let idle_end = ramp + 4e-6
let up_from = ramp + 5e-6
let up_to = ramp + 6e-6
let dn_from = ramp + 7e-6
let dn_to = ramp + 8e-6
let complete = (end_time + 1e-15 ge stop) * (end_time + 1e-15 ge dn_to)
let complete = complete * (vecmin(abs(up_held)) gt 1e-6) * (vecmin(abs(dn_held)) gt 1e-6)

if complete eq 0
  echo startup ended at $&end_time s before its stop time or its last window, or an operating point carries no current
  quit 1
end

let offset0 = abs(v(dum0) - v(out0))
meas tran gap0 find offset0 at=$&idle_end
let offset1 = abs(v(dum1) - v(out1))
meas tran gap1 find offset1 at=$&idle_end
let offset2 = abs(v(dum2) - v(out2))
meas tran gap2 find offset2 at=$&idle_end
meas tran up0 avg vout0#branch from=$&up_from to=$&up_to
meas tran up1 avg vout1#branch from=$&up_from to=$&up_to
meas tran up2 avg vout2#branch from=$&up_from to=$&up_to
meas tran dn0 avg vout0#branch from=$&dn_from to=$&dn_to
meas tran dn1 avg vout1#branch from=$&dn_from to=$&dn_to
meas tran dn2 avg vout2#branch from=$&dn_from to=$&dn_to

* IREF's node of the mid level at the end of the idle wait, near VDD in a
* dead block
meas tran startup_iref_v find v(iref1) at=$&idle_end

* each level: the larger change of I_UP and I_DN
let change = vector(3)
let change[0] = max(abs(up0 / up_held[0] - 1), abs(-dn0 / dn_held[0] - 1)) * 100
let change[1] = max(abs(up1 / up_held[1] - 1), abs(-dn1 / dn_held[1] - 1)) * 100
let change[2] = max(abs(up2 / up_held[2] - 1), abs(-dn2 / dn_held[2] - 1)) * 100

let startup_gap_mv = max(max(gap0, gap1), gap2) * 1000
let startup_current_pct = vecmax(change)
let startup_gap_low_mv = gap0 * 1000
let startup_gap_mid_mv = gap1 * 1000
let startup_gap_high_mv = gap2 * 1000
let startup_current_low_pct = change[0]
let startup_current_mid_pct = change[1]
let startup_current_high_pct = change[2]
print startup_gap_mv startup_current_pct
print startup_gap_low_mv startup_gap_mid_mv startup_gap_high_mv
print startup_current_low_pct startup_current_mid_pct startup_current_high_pct
.endc

.end
