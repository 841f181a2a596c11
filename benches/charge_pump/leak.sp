leak: charge pump OUT current with UP and DN low, over the output range
* ======================================================================
* leak.sp   largest |I_OUT| with both switches of OUT off
* ======================================================================

Vdd  vdd  0 {vdd}
Iref vdd  iref dc 5u
Vup  up   0 0
Vdn  dn   0 0
Vout out  0 0.9

Xdut vdd 0 up dn iref out dum charge_pump

.control
dc Vout 0.45 1.35 0.01
let leakage_na = vecmax(abs(vout#branch)) * 1e9
print leakage_na
.endc

.end
