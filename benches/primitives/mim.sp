mim: each extracted MIM net against the kit's cap_mim_m3_1 expression at the run's corner
* ======================================================================
* mim.sp   MIM net capacitance against the kit's expression
* ======================================================================
* Each top-plate net is ramped by 1 V in 1 us in its own slot while every
* other port sits at ground, so C = I x 1 us / 1 V. The reference per unit is
* camimc wc lc + cpmimc 2 (wc + lc) with wc = w + m3_dw + tol_m3 (lc likewise),
* from the kit's parameters at the run's corner.

* unit sides, as drawn in the sweep
.param dw      = 'm3_dw*1e6 + tol_m3*1e6'
.param unit20  = 'camimc*(20+dw)*(10+dw) + cpmimc*2*((20+dw)+(10+dw))'
.param unit8   = 'camimc*(8+dw)*(8+dw) + cpmimc*2*((8+dw)+(8+dw))'
.param unit6   = 'camimc*(6+dw)*(6+dw) + cpmimc*2*((6+dw)+(6+dw))'
.param unit15  = 'camimc*(15.65+dw)*(15.65+dw) + cpmimc*2*((15.65+dw)+(15.65+dw))'
.param unit7   = 'camimc*(7.5+dw)*(6.2+dw) + cpmimc*2*((7.5+dw)+(6.2+dw))'

* one ramp slot a net
Vw20  w20  0 pwl(0 0 1u 1)
Vw8   w8   0 pwl(0 0 2u 0 3u 1)
Vw6a  w6a  0 pwl(0 0 4u 0 5u 1)
Vw6b  w6b  0 pwl(0 0 6u 0 7u 1)
Vout  out  0 pwl(0 0 8u 0 9u 1)
Vdum  dum  0 pwl(0 0 10u 0 11u 1)
Vover over 0 pwl(0 0 12u 0 13u 1)

X1 w20 0 sweep_mim_w20_l10_1x1
X2 w8 0 sweep_mim_w8_l8_2x2_d1
X3 w6a w6b 0 sweep_mim_w6_l6_2x5
X4 out dum 0 sweep_mim_w15p65_l15p65_2x3
X5 0 0 0 0 0 0 over 0 sweep_mim_over_pair_nfet_01v8_w1_l0p5_nf4_r2_d1

.tran 10n 14u

* measured in the middle of each slot
.meas tran i_w20  avg i(vw20)  from=0.2u  to=0.8u
.meas tran i_w8   avg i(vw8)   from=2.2u  to=2.8u
.meas tran i_w6a  avg i(vw6a)  from=4.2u  to=4.8u
.meas tran i_w6b  avg i(vw6b)  from=6.2u  to=6.8u
.meas tran i_out  avg i(vout)  from=8.2u  to=8.8u
.meas tran i_dum  avg i(vdum)  from=10.2u to=10.8u
.meas tran i_over avg i(vover) from=12.2u to=12.8u

.meas tran w20_top_ff  param='abs(i_w20)*1e-6*1e15'
.meas tran w20_ref_ff  param='unit20*1e15'
.meas tran w8_top_ff   param='abs(i_w8)*1e-6*1e15'
.meas tran w8_ref_ff   param='4*unit8*1e15'
.meas tran w6_a_ff     param='abs(i_w6a)*1e-6*1e15'
.meas tran w6_b_ff     param='abs(i_w6b)*1e-6*1e15'
.meas tran w6_ref_ff   param='5*unit6*1e15'
.meas tran pump_out_ff param='abs(i_out)*1e-6*1e15'
.meas tran pump_out_ref_ff param='4*unit15*1e15'
.meas tran pump_dum_ff param='abs(i_dum)*1e-6*1e15'
.meas tran pump_dum_ref_ff param='2*unit15*1e15'
.meas tran over_top_ff param='abs(i_over)*1e-6*1e15'
.meas tran over_ref_ff param='unit7*1e15'

.meas tran w20_top_error_pct  param='abs(w20_top_ff/w20_ref_ff - 1)*100'
.meas tran w8_top_error_pct   param='abs(w8_top_ff/w8_ref_ff - 1)*100'
.meas tran w6_a_error_pct     param='abs(w6_a_ff/w6_ref_ff - 1)*100'
.meas tran w6_b_error_pct     param='abs(w6_b_ff/w6_ref_ff - 1)*100'
.meas tran pump_out_error_pct param='abs(pump_out_ff/pump_out_ref_ff - 1)*100'
.meas tran pump_dum_error_pct param='abs(pump_dum_ff/pump_dum_ref_ff - 1)*100'
.meas tran over_top_error_pct param='abs(over_top_ff/over_ref_ff - 1)*100'

.end
