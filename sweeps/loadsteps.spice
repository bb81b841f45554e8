* MAHLO load steps on the fitted model
* Run it from build/sweeps/CORNER, where corner.spice holds the kit's models,
* the temperature, vdd and the corner's fitted model card.
.include corner.spice
.include ../benches/load.spice
.param en0=1 iload=10u iload_step=9.99m t_step=20u t_edge=1u t_dwell=40u
.param t_back={t_step+t_edge+t_dwell}

vin vin 0 {vdd}
nldo vin 0 vref vout mahlo_fit

.control
set num_threads=1
pre_osdi ../../model/mahlo.osdi
save v(vout) i(vload_sense)

* step 10 uA to 10 mA and back at each edge
foreach edge 10n 100n 1u 10u
  alterparam t_edge = $edge
  reset
  tran 10n 122u
  meas tran vbefore avg v(vout) from=15u to=20u
  meas tran vhigh avg v(vout) from=55u to=60u
  meas tran vmin min v(vout) from=20u to=60u
  meas tran vmax max v(vout) from=60u to=122u
  let undershoot_mv = (vbefore - vmin) * 1000
  let overshoot_mv = (vmax - vhigh) * 1000
  echo edge = $edge
  print undershoot_mv overshoot_mv
  write loadsteps_$edge v(vout) i(vload_sense)
end

* repeat the loadstep bench: 0.1 to 10 mA at 20 us and back at 40 us, at 1 us and 10 ns edges
alterparam iload = 100u
alterparam iload_step = 9.9m
alterparam t_back = 40u
foreach edge 1u 10n
  alterparam t_edge = $edge
  reset
  tran 10n 60u
  meas tran vbefore avg v(vout) from=15u to=20u
  meas tran vmin min v(vout) from=20u to=60u
  meas tran vmax max v(vout) from=20u to=60u
  let peak_dev_mv = max(vbefore - vmin, vmax - vbefore) * 1000
  echo bench edge = $edge
  print peak_dev_mv
  write loadsteps_bench_$edge v(vout) i(vload_sense)
end
.endc
.end
