dc: charge pump output currents over the output range, UP only then DN only
* ======================================================================
* dc.sp   I_UP and I_DN from OUT = 0.45 to 1.35 V
* ======================================================================
* OUT is ramped at 50 mV/us with UP high and back with DN high, on one
* instance, so a mismatch sample is the same part in both; a DC sweep
* falls back to gmin stepping at every point. A current into OUT reads
* positive through Vout.

Vdd  vdd  0 {vdd}
Iref vdd  iref dc 5u
Vout out  0 pwl(0 0.43 2u 0.43 20.8u 1.37 22u 1.37 40.8u 0.43)
Vup  up   0 pwl(0 {vdd} 21u {vdd} 21.03u 0)
Vdn  dn   0 pwl(0 0 21u 0 21.03u {vdd})

Xdut vdd 0 up dn iref out dum charge_pump

.tran 0.2u 41u 0 20n

.control
run

* an aborted run ends without an error status, so the deck quits with no
* figure unless the run reached its stop time and its last sample (40.4 us),
* allowing 1 fs for rounding; a run that saved no time point keeps the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 41u or last lt 40.4u
  echo dc ended at $&last s before its stop time or its last sample
  quit 1
end

linearize vout#branch
* the ramps run 20 mV past both ends; OUT = 0.45 + 10 mV k lies at index
* 12 + k on the way up and 202 - k on the way down
let up_index = 12 + vector(91)
let dn_index = 202 - vector(91)
let i_up = vector(91)
let i_dn = vector(91)
let k = 0
while k < 91
  let i_up[k] = vout#branch[up_index[k]] * 1e6
  let i_dn[k] = -vout#branch[dn_index[k]] * 1e6
  let k = k + 1
end
let mean = (i_up + i_dn) / 2
let signed = (i_up - i_dn) / mean * 100

let mismatch_pct = vecmax(abs(signed))
let current_error_pct = vecmax(abs(i_up - 50) / 50 * 100)
let dn_error_pct = vecmax(abs(i_dn - 50) / 50 * 100)
if dn_error_pct > current_error_pct
  let current_error_pct = dn_error_pct
end
let mismatch_low_pct = signed[0]
let mismatch_mid_pct = signed[45]
let mismatch_high_pct = signed[90]
let i_up_ua = i_up[45]
let i_dn_ua = i_dn[45]
print mismatch_pct current_error_pct mismatch_low_pct mismatch_mid_pct mismatch_high_pct i_up_ua i_dn_ua
.endc

.end
