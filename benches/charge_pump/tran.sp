tran: charge pump in steady pumping at 625 MHz, UP and DN from standard cells with equal 200 ps pulses at the pins, OUT held at {vout}
* ======================================================================
* tran.sp   timing error, supply current and DUM step in steady pumping
* ======================================================================
* UP and DN come from inv_1 then inv_2 on a rail of their own, each source
* trimmed until its pin is high for 200 ps at VDD/2. The block pumps for 120
* cycles from the idle operating point; cycles 101 to 120 are measured and
* cycles 81 to 100 must agree with them. IREF is fed from VDD, so the VDD
* source carries it. A charge into OUT reads positive.

.csparam high = 'vdd'

Vdd    vdd    0 {vdd}
Vlogic vlogic 0 {vdd}
Iref   vdd    iref dc 5u
Vout   out    0 {vout}

* UP and DN drivers, each source with a series hold source
Vsu   su   suh pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)
Vsuh  suh  0 0
Xup1  su   0 0 vlogic vlogic up1 sky130_fd_sc_hd__inv_1
Xup2  up1  0 0 vlogic vlogic up  sky130_fd_sc_hd__inv_2
Vsd   sd   sdh pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)
Vsdh  sdh  0 0
Xdn1  sd   0 0 vlogic vlogic dn1 sky130_fd_sc_hd__inv_1
Xdn2  dn1  0 0 vlogic vlogic dn  sky130_fd_sc_hd__inv_2

Xdut vdd 0 up dn iref out dum charge_pump

.control
* held currents
alter vsuh dc = $&high
op
let i_held = vout#branch
set i_up = $&i_held
alter vsuh dc = 0
alter vsdh dc = $&high
op
let i_held = -vout#branch
set i_dn = $&i_held
alter vsdh dc = 0

* pulse trim on the second cycle of a short run, at most eight runs
let half = high / 2
set half = $&half
set up_top = 170e-12
set dn_top = 170e-12
set trims = 0
set trimmed = 0
while $trims lt 8
  alter @vsu[pulse] = [ 0 $&high 0.5n 30p 30p $up_top 1.6n ]
  alter @vsd[pulse] = [ 0 $&high 0.5n 30p 30p $dn_top 1.6n ]
  tran 1p 3.8n 0 2p
  meas tran up_width trig v(up) val=$half rise=2 targ v(up) val=$half fall=2
  meas tran dn_width trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
  let up_miss = up_width - 200e-12
  let dn_miss = dn_width - 200e-12
  if abs(up_miss) le 0.3e-12 and abs(dn_miss) le 0.3e-12
    set trimmed = 1
    break
  end
  let up_next = $up_top - up_miss
  let dn_next = $dn_top - dn_miss
  set up_top = $&up_next
  set dn_top = $&dn_next
  let counted = $trims + 1
  set trims = $&counted
end
if $trimmed eq 0
  echo tran: the pins did not reach 200 ps within 0.3 ps in eight trim runs
  quit 1
end

* 120 cycles; the run ends past the last window so that no step lands on
* its edge
save vout#branch vdd#branch up dn out dum
tran 1p 192.2n 0 2p

* an aborted run ends without an error status and a window past its end
* reads 0, so the deck quits with no figure unless the run reached its stop
* time and the end of its last window (192.1 ns), allowing 1 fs for
* rounding; a run that saved no time point keeps the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 192.2n or last lt 192.1n
  echo tran ended at $&last s before its stop time or the end of a window
  quit 1
end

let i_up = $i_up
let i_dn = $i_dn
let current = (i_up + i_dn) / 2
meas tran before integ vout#branch from=128.1n to=160.1n
meas tran charge integ vout#branch from=160.1n to=192.1n
meas tran supply avg vdd#branch from=160.1n to=192.1n
let settle_ps = abs(charge - before) / 20 / current * 1e12
let settle_bound_ps = abs(charge / 20) / current * 1e12 * 0.02
if settle_bound_ps lt 0.2
  let settle_bound_ps = 0.2
end
if settle_ps gt settle_bound_ps
  echo tran: cycles 81 to 100 and 101 to 120 differ by $&settle_ps ps, over $&settle_bound_ps ps, so pumping has not settled
  quit 1
end

* DUM against OUT where each measured leading edge starts
let level = v(out)[0]
let offsets = vector(20)
let edge = 0
while edge lt 20
  let at = 160.5e-9 + edge * 1.6e-9
  meas tran dum_edge find v(dum) at=$&at
  let offsets[edge] = dum_edge - level
  let edge = edge + 1
end

let net_charge_fc = charge / 20 * 1e15
let timing_error_ps = abs(charge / 20) / current * 1e12
let supply_ua = -supply * 1e6
let dum_step_mv = vecmax(abs(offsets)) * 1000
let i_up_ua = i_up * 1e6
let i_dn_ua = i_dn * 1e6
let up_top_ps = $up_top * 1e12
let dn_top_ps = $dn_top * 1e12
print timing_error_ps supply_ua dum_step_mv net_charge_fc settle_ps i_up_ua i_dn_ua up_top_ps dn_top_ps
.endc

.end
