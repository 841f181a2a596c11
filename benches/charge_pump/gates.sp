gates: where the gates of each switch pair cross while pumping at 625 MHz, OUT held at {vout}
* ======================================================================
* gates.sp   make before break: the crossing level of each switch pair
* ======================================================================
* As tran, without the held currents. The crossing level is the lowest
* point of the upper PMOS gate and the highest of the lower NMOS gate, read
* at both edges of the last measured cycle. Each pair's two windows part
* halfway between the VDD/2 crossings of its OUT switch gate (UPB, DND), so
* the split follows the drivers' delay. A pair not at its rails at its split
* reads the far rail, and a gate with no such crossings gives no figure.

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

* the OUT switch gates at VDD/2
let half = high / 2
* a measure that finds no crossing leaves its vector at the 0 set here,
* so a gate that misses VDD/2 either way stops the deck with no figure
let p_fall = 0
let p_rise = 0
let n_rise = 0
let n_fall = 0
meas tran p_fall when v(xdut.xcore.upb)=$&half fall=1 td=14.85n
meas tran p_rise when v(xdut.xcore.upb)=$&half rise=1 td=$&p_fall
meas tran n_rise when v(xdut.xcore.dnd)=$&half rise=1 td=14.85n
meas tran n_fall when v(xdut.xcore.dnd)=$&half fall=1 td=$&n_rise
let edges = (p_fall gt 0) * (p_rise gt 0) * (n_rise gt 0) * (n_fall gt 0)
let edges = edges * (p_rise le 15.9n) * (n_fall le 15.9n)
if edges eq 0
  echo gates found no VDD/2 crossing of UPB or DND both ways between 14.85 and 15.9 ns
  quit 1
end
let p_split = (p_fall + p_rise) / 2
let n_split = (n_rise + n_fall) / 2

let p_upper = (v(xdut.xcore.upb) + v(xdut.xcore.upd) + abs(v(xdut.xcore.upb) - v(xdut.xcore.upd))) / 2
let n_lower = (v(xdut.xcore.dnd) + v(xdut.xcore.dnb) - abs(v(xdut.xcore.dnd) - v(xdut.xcore.dnb))) / 2
* each window holds one crossing
meas tran p_lead min p_upper from=14.85n to=$&p_split
meas tran p_trail min p_upper from=$&p_split to=15.9n
meas tran n_lead max n_lower from=14.85n to=$&n_split
meas tran n_trail max n_lower from=$&n_split to=15.9n
* between the crossings each pair sits at its rails, or its figure fails
meas tran p_apart find p_upper at=$&p_split
meas tran n_apart find n_lower at=$&n_split
let p_cross_v = (p_apart gt 1.2) * max(p_lead, p_trail) + (p_apart le 1.2) * high
let n_cross_v = (n_apart lt 0.6) * min(n_lead, n_trail)
print p_cross_v n_cross_v p_lead p_trail n_lead n_trail p_apart n_apart p_split n_split
.endc

.end
