startup_idle: the start-up circuit's own current once the charge pump has powered up over {ramp}, OUT = 0.45, 0.9 and 1.35 V
* ======================================================================
* startup_idle.sp   start-up diode current after power-up
* ======================================================================
* The power-up of startup.sp, with UP and DN low throughout. The start-up
* circuit is one diode from IREF's node into NCAS (XSTARTUP), whose drain
* current is read by its schematic path and averaged over the last 0.5 us
* of the 4 us idle wait. A block without that device voids the run.

.csparam ramp = {ramp}
.csparam stop = 'ramp + 4.1u'

Vdd  vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

Vout0  out0  0   dc 0.45 pwl(0 0 {ramp} 0.45)
Iset0  ref0  0   dc 5u pwl(0 0 {ramp} 5u)
XMR0   ref0  ref0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
XMI0   iref0 ref0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
Xdut0  vdd 0 0 0 iref0 out0 dum0 charge_pump

Vout1  out1  0   dc 0.9 pwl(0 0 {ramp} 0.9)
Iset1  ref1  0   dc 5u pwl(0 0 {ramp} 5u)
XMR1   ref1  ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
XMI1   iref1 ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
Xdut1  vdd 0 0 0 iref1 out1 dum1 charge_pump

Vout2  out2  0   dc 1.35 pwl(0 0 {ramp} 1.35)
Iset2  ref2  0   dc 5u pwl(0 0 {ramp} 5u)
XMR2   ref2  ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
XMI2   iref2 ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=2 mult=2
Xdut2  vdd 0 0 0 iref2 out2 dum2 charge_pump

.control
save all @m.xdut0.xstartup.x0.msky130_fd_pr__nfet_01v8[id] @m.xdut1.xstartup.x0.msky130_fd_pr__nfet_01v8[id] @m.xdut2.xstartup.x0.msky130_fd_pr__nfet_01v8[id]

* power-up from 0, printed in a thousand steps of the ramp or 10 ns
let step = max(ramp / 1000, 10e-9)
tran $&step $&stop uic

let end_time = time[length(time) - 1]
let idle_from = ramp + 3.5e-6
let idle_to = ramp + 4e-6
if (end_time + 1e-15 lt stop) + (end_time + 1e-15 lt idle_to)
  echo startup_idle ended at $&end_time s before its stop time or its window
  quit 1
end

let diode0 = @m.xdut0.xstartup.x0.msky130_fd_pr__nfet_01v8[id]
let diode1 = @m.xdut1.xstartup.x0.msky130_fd_pr__nfet_01v8[id]
let diode2 = @m.xdut2.xstartup.x0.msky130_fd_pr__nfet_01v8[id]
meas tran idle0 avg diode0 from=$&idle_from to=$&idle_to
meas tran idle1 avg diode1 from=$&idle_from to=$&idle_to
meas tran idle2 avg diode2 from=$&idle_from to=$&idle_to
let startup_idle_ua = max(max(abs(idle0), abs(idle1)), abs(idle2)) * 1e6
let startup_idle_low_ua = idle0 * 1e6
let startup_idle_mid_ua = idle1 * 1e6
let startup_idle_high_ua = idle2 * 1e6
print startup_idle_ua startup_idle_low_ua startup_idle_mid_ua startup_idle_high_ua
.endc

.end
