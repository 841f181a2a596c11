slope: charge pump currents from the slope of OUT on 1 nF, against the held currents at 0.9 V
* ======================================================================
* slope.sp   I = (1 nF + C_MIM) dV/dt between 0.88 and 0.92 V
* ======================================================================
* C_MIM is the loop capacitor by the kit's expression at the run's corner:
* four 15.65 um units, camimc wc lc + cpmimc 2 (wc + lc), wc = w + m3_dw + tol_m3.
* Two more instances hold OUT at 0.9 V and give the static currents.

.param dw   = 'm3_dw*1e6 + tol_m3*1e6'
.param cmim = '4*(camimc*(15.65+dw)*(15.65+dw) + cpmimc*2*((15.65+dw)+(15.65+dw)))'

Vdd vdd 0 {vdd}

* UP ramps OUT up from 0.85 V, DN down from 0.95 V
Iref1 vdd iref1 dc 5u
X1    vdd 0 vdd 0 iref1 ramp_up dum1 charge_pump
C1    ramp_up 0 1n
Iref2 vdd iref2 dc 5u
X2    vdd 0 0 vdd iref2 ramp_dn dum2 charge_pump
C2    ramp_dn 0 1n

* the same states held at 0.9 V
Iref3 vdd iref3 dc 5u
X3    vdd 0 vdd 0 iref3 held_up dum3 charge_pump
Vheld_up held_up 0 0.9
Iref4 vdd iref4 dc 5u
X4    vdd 0 0 vdd iref4 held_dn dum4 charge_pump
Vheld_dn held_dn 0 0.9

.csparam c_mim = 'cmim'

.ic v(ramp_up)=0.85 v(ramp_dn)=0.95
.tran 1n 2u 0 2n

.control
run

* an aborted run ends without an error status, so the deck quits with no
* figure unless the run reached its stop time, where the held windows
* end, allowing 1 fs for rounding; a run that saved no time point keeps
* the 0
let last = 0
let last = time[length(time) - 1] + 1f
if last lt 2u
  echo slope ended at $&last s before its stop time or the end of a window
  quit 1
end

meas tran t_up_low  when v(ramp_up)=0.88 rise=1
meas tran t_up_high when v(ramp_up)=0.92 rise=1
meas tran t_dn_high when v(ramp_dn)=0.92 fall=1
meas tran t_dn_low  when v(ramp_dn)=0.88 fall=1
let i_up_slope_ua = (1e-9 + c_mim) * 0.04 / (t_up_high - t_up_low) * 1e6
let i_dn_slope_ua = (1e-9 + c_mim) * 0.04 / (t_dn_low - t_dn_high) * 1e6

meas tran i_up_held avg i(vheld_up) from=1u to=2u
meas tran i_dn_held avg i(vheld_dn) from=1u to=2u
let i_up_dc_ua = i_up_held * 1e6
let i_dn_dc_ua = -i_dn_held * 1e6
let slope_error_pct = max(abs(i_up_slope_ua / i_up_dc_ua - 1), abs(i_dn_slope_ua / i_dn_dc_ua - 1)) * 100
print i_up_slope_ua i_dn_slope_ua i_up_dc_ua i_dn_dc_ua slope_error_pct
.endc

.end
