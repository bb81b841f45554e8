* MAHLO regulate: VOUT 40 us after EN, 10 mA, VIN settled
.include ../ip/mahlo_view.spice
.include load.spice
.param iload=10m t_en=2u

vin vin 0 {vdd}
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.tran 20n 44u
.meas tran vout_v find v(vout) at=42u
.meas tran iload_a find i(vload_sense) at=42u
.end
