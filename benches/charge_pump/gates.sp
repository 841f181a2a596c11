gates: where the gates of each switch pair cross while pumping at 625 MHz, OUT held at {vout}
* ======================================================================
* gates.sp   make before break: the crossing level of each switch pair
* ======================================================================
* As tran, without the held currents. Each pair's two gates cross once at
* each edge. The PMOS pair (UPB to the OUT switch, UPD to the DUM switch)
* conducts at the crossing only if the gates cross low, and the NMOS pair
* (DND, DNB) only if they cross high. The crossing level is the lowest
* point of the upper of the two PMOS gates and the highest point of the
* lower of the two NMOS gates, read at both edges of the last measured
* cycle, which leads at 14.9 ns and trails at 15.1 ns (50% points at
* 14.915 and 15.115 ns). The bench reads the block's internal gate nets.
* In scratch runs of the present drivers at the eleven corners the
* leading crossings fell between 15.00 and 15.08 ns and the trailing ones
* between 15.20 and 15.27 ns, so the windows part at 15.15 ns, where the
* upper PMOS gate stood at 1.66 V or more and the lower NMOS gate at
* 0.10 V or less. Should a crossing come near 15.15 ns, the end of a
* window would stand in for it; the bench then reads both figures at the
* far rail (1.8 V and 0 V), which fails both rows.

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

let p_upper = (v(xdut.upb) + v(xdut.upd) + abs(v(xdut.upb) - v(xdut.upd))) / 2
let n_lower = (v(xdut.dnd) + v(xdut.dnb) - abs(v(xdut.dnd) - v(xdut.dnb))) / 2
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
