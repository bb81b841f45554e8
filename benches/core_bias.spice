* MAHLO core_bias: bias current after a 10 us VIN ramp, mahlo_bias alone with its loads
.param t_ramp=10u

* supply ramp, EN following it through 1 kOhm
vin vin 0 pwl(0 0 {t_ramp} {vdd})
ven_src en_src 0 pwl(0 0 {t_ramp} {vdd})
ren en_src en 1k

* bias current, 1 uA with 100 MOhm beside it
ibias_src 0 ibias 1u
ribias ibias 0 100meg

* ENB from the kit inverter that the control logic uses
xenable_bar en 0 0 vin vin enb sky130_fd_sc_hd__inv_2

xdut vin 0 ibias en enb nb pb nc pc nbl rdy mahlo_bias

* amplifier gates on NB: tail and folding-source bias
xload_nb1 0 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_nb2 0 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier gates on PB: second-stage source and ready delay
xload_pb1 vin pb vin vin sky130_fd_pr__pfet_01v8 W=240 L=2 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
xload_pb2 vin pb vin vin sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier gates on PC: the two folding cascodes
xload_pc1 vin pc vin vin sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xload_pc2 vin pc vin vin sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* bleed sinks on NBL, 130 copies of the reference device
xload_nbl 0 nbl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=130

* amplifier's RDY inverter
xload_rdyn 0 rdy 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_rdyp vin rdy vin vin sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads between blocks, as estimated at the top level
cw_nb nb 0 30f
cw_pb pb vin 30f
cw_pc pc 0 20f
cw_nbl nbl 0 40f
cw_rdy rdy 0 10f
cw_enb enb 0 20f

.control
* The multiplier's resistor runs from rtop to VSS, so v(rtop) is the bias current times R.
tran 50n 200u
meas tran bias_at find v(xdut.rtop) at=30u
meas tran bias_run avg v(xdut.rtop) from=180u to=200u
meas tran rdy_s when v(rdy)=0.5*v(vin) rise=1
meas tran nb_v avg v(nb) from=180u to=200u
meas tran pb_v avg v(pb) from=180u to=200u
meas tran nc_v avg v(nc) from=180u to=200u
meas tran pc_v avg v(pc) from=180u to=200u
let iref_ratio = bias_at / bias_run
let rdy_us = rdy_s * 1e6
let bias_mv = bias_run * 1e3
print iref_ratio rdy_us bias_mv nb_v pb_v nc_v pc_v
.endc
.end
