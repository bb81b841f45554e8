* MAHLO biasstart: bias current after ramps, an EN toggle and late IBIAS
.include ../ip/mahlo_view.spice
.include load.spice
.param iload=0 t_ramp=10u en0=1 en_ramp=1 t_en_ramp=10u t_en=50u

vin vin 0 pwl(0 0 {t_ramp} {vdd})
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.control
* The multiplier's resistor runs from rtop to VSS, so v(rtop) is the bias current times R.

* 10 us ramp
alterparam t_ramp = 10u
alterparam t_en_ramp = 10u
reset
tran 50n 200u
meas tran bias_at find v(xdut.xcore.xcore.xbias.rtop) at=30u
meas tran bias_run avg v(xdut.xcore.xcore.xbias.rtop) from=180u to=200u
let iref_ratio = bias_at / bias_run
echo "case 10 us ramp"
print iref_ratio
destroy all

* 1 ms ramp
alterparam t_ramp = 1m
alterparam t_en_ramp = 1m
alterparam t_en = 1.1m
reset
tran 500n 1.2m
meas tran bias_at find v(xdut.xcore.xcore.xbias.rtop) at=1.02m
meas tran bias_run avg v(xdut.xcore.xcore.xbias.rtop) from=1.15m to=1.2m
let iref_ratio = bias_at / bias_run
echo "case 1 ms ramp"
print iref_ratio
destroy all

* EN low for 20 us, from 100 us, with VIN settled
alterparam t_ramp = 10u
alterparam t_en_ramp = 10u
alterparam t_en = 50u
alterparam t_en_off = 100u
alterparam t_en_on = 120u
reset
tran 50n 300u
meas tran bias_at find v(xdut.xcore.xcore.xbias.rtop) at=140u
meas tran bias_run avg v(xdut.xcore.xcore.xbias.rtop) from=280u to=300u
meas tran bias_off find v(xdut.xcore.xcore.xbias.rtop) at=118u
meas tran vpeak max v(vout) from=120u to=300u
meas tran vfinal avg v(vout) from=280u to=300u
let iref_ratio = bias_at / bias_run
let bias_off_ratio = bias_off / bias_run
let en_overshoot_pct = max(vpeak - vfinal, 0) / vfinal * 100
echo "case EN toggle"
print iref_ratio bias_off_ratio en_overshoot_pct
destroy all

* IBIAS arriving 100 us after VIN
alterparam t_en_off = 3
alterparam t_en_on = 4
alterparam ib0 = 0
alterparam t_ibias = 100u
reset
tran 50n 300u
meas tran vout_before find v(vout) at=99u
meas tran bias_at find v(xdut.xcore.xcore.xbias.rtop) at=130u
meas tran bias_run avg v(xdut.xcore.xcore.xbias.rtop) from=280u to=300u
meas tran vpeak max v(vout) from=100u to=300u
meas tran vfinal avg v(vout) from=280u to=300u
let iref_ratio = bias_at / bias_run
let late_bias_overshoot_pct = max(vpeak - vfinal, 0) / vfinal * 100
let vout_without_ibias_v = vout_before
echo "case IBIAS late"
print iref_ratio late_bias_overshoot_pct vout_without_ibias_v
destroy all
.endc
.end
