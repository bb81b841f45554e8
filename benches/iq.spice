* MAHLO iq: VIN current at no external load
.include ../ip/mahlo_view.spice
.include load.spice
.param iload=0 t_en=1u

vin vin 0 {vdd}
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.control
tran 20n 60u
meas tran iq_amp avg i(vin) from=50u to=60u
meas tran vout_settled find v(vout) at=60u
let iq_ua = -iq_amp * 1e6
print iq_ua
.endc
.end
