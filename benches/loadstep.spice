* MAHLO loadstep: 0.1 to 10 mA and back with 1 us edges
.include ../ip/mahlo_view.spice
.include load.spice
.param en0=1 iload=100u iload_step=9.9m t_step=20u t_edge=1u t_back=40u

vin vin 0 {vdd}
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.control
tran 5n 60u 10u
meas tran vbefore avg v(vout) from=15u to=20u
meas tran vmin min v(vout) from=20u to=60u
meas tran vmax max v(vout) from=20u to=60u
let peak_dev_mv = max(vbefore - vmin, vmax - vbefore) * 1000
print peak_dev_mv
.endc
.end
