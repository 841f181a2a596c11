gates: where the gates of each switch pair cross while pumping at 625 MHz, OUT held at {vout}
* ======================================================================
* gates.sp   make before break: the crossing level of each switch pair
* ======================================================================
* As tran, without the held currents. The crossing level is the lowest
* point of the upper PMOS gate and the highest of the lower NMOS gate, read
* at both edges of the last measured cycle in windows that part at 15.15 ns;
* where a pair is not at its rails there, both figures read the far rail.

.csparam high = 'vdd'

Vdd   vdd  0 {vdd}
Iref  vdd  iref dc 5u
Vout  out  0 {vout}
Vup   up   0 pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)
Vdn   dn   0 pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)

Xdut vdd 0 up dn iref out dum charge_pump

.control
tran 1p 16.2n 0 2p

* an aborted run ends without an error status, so the deck quits with no
* figure unless the run reached its stop time and the end of its last
* window (15.9 ns), allowing 1 fs for rounding; a run that saved no time
* point keeps the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 16.2n or last lt 15.9n
  echo gates ended at $&last s before its stop time or the end of a window
  quit 1
end

let p_upper = (v(xdut.xcore.upb) + v(xdut.xcore.upd) + abs(v(xdut.xcore.upb) - v(xdut.xcore.upd))) / 2
let n_lower = (v(xdut.xcore.dnd) + v(xdut.xcore.dnb) - abs(v(xdut.xcore.dnd) - v(xdut.xcore.dnb))) / 2
* each window holds one crossing
meas tran p_lead min p_upper from=14.85n to=15.15n
meas tran p_trail min p_upper from=15.15n to=15.9n
meas tran n_lead max n_lower from=14.85n to=15.15n
meas tran n_trail max n_lower from=15.15n to=15.9n
* between the crossings both pairs sit at their rails, or the windows fail
meas tran p_apart find p_upper at=15.15n
meas tran n_apart find n_lower at=15.15n
let apart = (p_apart gt 1.2) * (n_apart lt 0.6)
let p_cross_v = apart * max(p_lead, p_trail) + (1 - apart) * high
let n_cross_v = apart * min(n_lead, n_trail)
print p_cross_v n_cross_v p_lead p_trail n_lead n_trail p_apart n_apart
.endc

.end
