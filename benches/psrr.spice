* MAHLO psrr: VIN to VOUT rejection at 10 mA
.include ../ip/mahlo_view.spice
.include load.spice
.param en0=1 iload=10m

vin vin 0 dc {vdd} ac 1
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.control
ac dec 40 100 10meg
let rejection = -vdb(vout)
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
.endc
.end
