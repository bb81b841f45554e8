* MAHLO startup: VIN ramped from 0 in 10 us, reference settled
.include ../ip/mahlo_view.spice
.include load.spice
.param iload=0 t_ramp=10u en0=1 en_ramp=1 t_en_ramp=10u t_en=1

* EN rises with VIN through its 1 kOhm driver
vin vin 0 pwl(0 0 {t_ramp} {vdd})
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.control
foreach load 0 10m
  alterparam iload = $load
  reset
  tran 20n 100u
  meas tran vfinal avg v(vout) from=90u to=100u
  meas tran vpeak max v(vout) from=0 to=100u
  meas tran vhigh max v(vout) from=50u to=100u
  meas tran vlow min v(vout) from=50u to=100u
  let overshoot_pct = max(vpeak - vfinal, 0) / vfinal * 100
  let settle_err_pct = max(vhigh - vfinal, vfinal - vlow) / vfinal * 100
  echo "load $load"
  print overshoot_pct settle_err_pct vfinal
  destroy all
end
.endc
.end
