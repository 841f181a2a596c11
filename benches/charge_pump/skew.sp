skew: charge pump in steady pumping at 625 MHz with 400 ps UP and 200 ps DN pulses, OUT held at {vout}
* ======================================================================
* skew.sp   net charge against the held currents times the pulse widths
* ======================================================================
* As tran, with UP high for 400 ps from DN's leading edge, in steady
* pumping: Gdrain draws DUM's mean current in the pumping operating point,
* found in three passes, and is released over the first leading edge.
* IREF is fed from VDD, so the VDD source carries it.

.csparam high = 'vdd'

Vdd   vdd  0 {vdd}
Iref  vdd  iref dc 5u
Vout  out  0 {vout}
Vup   up   uph pulse(0 {vdd} 0.5n 30p 30p 370p 1.6n)
Vuph  uph  0 0
Vdn   dn   dnh pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)
Vdnh  dnh  0 0

* DUM's mean pumping current, drawn until pumping starts
Gdrain dum  0 release 0 0
Vrel   release 0 pwl(0 1 0.5n 1 0.53n 0)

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

* DUM's mean pumping current, first I_DN 200 ps / 1.6 ns
let drain = $i_dn * 200e-12 / 1.6e-9
set drain = $&drain
set first = $&drain
set pass = 0
while $pass lt 3
  alter gdrain gain = $drain
  tran 1p 16.2n 0 2p

  * an aborted run ends without an error status and a window past its end
  * reads 0, so the deck quits with no figure unless the run reached its stop
  * time and the end of its last window (16.1 ns), allowing 1 fs for
  * rounding; a run that saved no time point keeps the 0
  let last = 0
  let last = time[length(time) - 1] + 1f
  if last lt 16.2n or last lt 16.1n
    echo skew ended at $&last s before its stop time or the end of a window
    quit 1
  end

  meas tran charge integ vout#branch from=8.1n to=16.1n
  let pumped = charge / 5 / 1.6e-9
  if $pass eq 0
    set pumped_first = $&pumped
    set drain = $&pumped
  end
  if $pass eq 1
    * the straight line through both passes: OUT's mean current against the drain
    let moved = $pumped_first - $first
    let next = $pumped_first
    if abs(moved) gt 1e-12
      let slope = ($&pumped - $pumped_first) / moved
      if slope ge 1
        echo skew: OUT's mean current grows with the drain at $&slope, so no steady drain is found
        quit 1
      end
      let next = ($pumped_first - slope * $first) / (1 - slope)
    end
    set drain = $&next
  end
  let counted = $pass + 1
  set pass = $&counted
end

let i_up = $i_up
let i_dn = $i_dn
let current = (i_up + i_dn) / 2
meas tran supply avg vdd#branch from=8.1n to=16.1n

let expected = i_up * 400e-12 - i_dn * 200e-12
let skew_charge_fc = (charge / 5 - expected) * 1e15
let skew_error_ps = abs(charge / 5 - expected) / current * 1e12
let skew_supply_ua = -supply * 1e6
let dum_drain_ua = $drain * 1e6
let dum_first_ua = $first * 1e6
print skew_error_ps skew_charge_fc skew_supply_ua dum_drain_ua dum_first_ua
.endc

.end
