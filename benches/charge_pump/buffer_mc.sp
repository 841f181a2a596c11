buffer_mc: signed V(DUM) - V(OUT) at both ends and the middle of the range, idle
* ======================================================================
* buffer_mc.sp   buffer offset for the mismatch samples
* ======================================================================

Vdd  vdd  0 {vdd}
Iref vdd  iref dc 5u
Vup  up   0 0
Vdn  dn   0 0
Vout out  0 0.9

Xdut vdd 0 up dn iref out dum charge_pump

.control
dc Vout 0.45 1.35 0.45
let offset = (v(dum) - v(out)) * 1000
let buffer_offset_low_mv = offset[0]
let buffer_offset_mid_mv = offset[1]
let buffer_offset_high_mv = offset[2]
print buffer_offset_low_mv buffer_offset_mid_mv buffer_offset_high_mv
.endc

.end
