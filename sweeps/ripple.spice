* MAHLO ripple spectrum on the fitted model
* Run it from build/sweeps/CORNER, where corner.spice holds the kit's models,
* the temperature, vdd and the corner's fitted model card.
.include corner.spice
.include ../benches/load.spice
.param en0=1 iload=10m

vin vin 0 dc {vdd} ac 1
nldo vin 0 vref vout mahlo_fit

.control
set num_threads=1
pre_osdi ../../model/mahlo.osdi
save v(vout)

* VIN to VOUT rejection at no load and at 10 mA
foreach load 0 10m
  alterparam iload = $load
  reset
  ac dec 20 10 10meg
  let rejection = -vdb(vout)
  meas ac psrr_10k_db find rejection at=10k
  meas ac psrr_1m_db find rejection at=1meg
  echo load = $load
  write ripple_$load v(vout)
end
.endc
.end
