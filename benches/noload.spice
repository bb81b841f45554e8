* MAHLO noload: pass-device current with no external load
.include ../ip/mahlo_view.spice
.include load.spice
.param en0=1 iload=0

vin vin 0 {vdd}
xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done mahlo_view

.control
save v(vout) @m.xdut.xcore.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[id]
op
let pass_noload_ua = @m.xdut.xcore.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[id] * 1e6
let vout_noload_v = v(vout)
print pass_noload_ua vout_noload_v
.endc
.end
