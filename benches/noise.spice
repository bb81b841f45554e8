* MAHLO noise: output noise density at 10 mA
.include ../ip/mahlo_view.spice
.include load.spice
.param en0=1 iload=10m

vin vin 0 {vdd}
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.control
* the reference source is the noise input, and the VREF resistor stays noisy
noise v(vout) vref_src dec 20 5 200k
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
