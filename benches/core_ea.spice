* MAHLO core_ea: DC gain of mahlo_ea into the pass device's gate, the amplifier alone with mahlo_pass as its load
.include ../ip/mahlo_pass.spice
.include load.spice
.param en0=1 iload=10m

vin vin 0 {vdd}

* bias references of kit devices, fed with the bias block's currents at tt
* NB and PB copy the bias block's output legs, NBL its IBIAS diode at 1 uA, and PC sits behind the 3 MOhm
* filter resistor.
inb_src vin nb 5u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_n1 pb nb pbstack 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_n2 pbstack nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_p pb pb vin vin sky130_fd_pr__pfet_01v8 W=8.85 L=2 nf=1 ad=2.57 as=2.57 pd=18.28 ps=18.28
inbl_src vin nbl 1u
xnbl nbl nbl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipc_src vin rtop 5u
xrtop rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=79.79
xrpc rtop pc 0 sky130_fd_pr__res_high_po w=0.35 l=3000

* ready high and ENB low, through 1 kOhm
vrdy_src rdy_src 0 {vdd}
rrdy rdy_src rdy 1k
venb_src enb_src 0 0
renb enb_src enb 1k

* amplifier and pass device, CC on VOUT as at the top level
xdut vin 0 vref inn vout gate nb pb 0 pc rdy en enb nbl mahlo_ea
xpass vin gate vout mahlo_pass

* divider of kit resistors, one unit over three, 0.9 V at 1.2 V
xr_top vout fbd 0 sky130_fd_pr__res_high_po w=1.41 l=20
xr_bottom1 fbd fb1 0 sky130_fd_pr__res_high_po w=1.41 l=20
xr_bottom2 fb1 fb2 0 sky130_fd_pr__res_high_po w=1.41 l=20
xr_bottom3 fb2 0 0 sky130_fd_pr__res_high_po w=1.41 l=20

* loop closed at DC through 1 MH, held at AC by 1 F
lbreak fbd inn 1e6
cbreak inn 0 1

.control
op
let gate_v = v(gate)
let vout_v = v(vout)
print gate_v vout_v
alter vref_src acmag = 1
ac lin 1 1 1
let gain_db = db(mag(v(gate) / (v(vref) - v(inn))))
let loop_gain_db = db(mag(v(fbd) / (v(vref) - v(inn))))
print gain_db loop_gain_db
.endc
.end
