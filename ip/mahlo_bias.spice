* MAHLO bias
.subckt mahlo_bias VIN VSS IBIAS EN ENB NB PB NC PC NBL RDY

* Set the current with the beta multiplier
xcore_n1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, gm/ID 9.4 at 5 uA
xcore_n2a pmirror NB rtop VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 as four units
xcore_n2b pmirror NB rtop VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 as four units
xcore_n2c pmirror NB rtop VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 as four units
xcore_n2d pmirror NB rtop VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 as four units
xcore_p1 NB pmirror VIN VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for a live core below 1.1 V, L 4u for line rejection
xcore_p2 pmirror pmirror VIN VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, matches xcore_p1
xcore_r rtop VSS VSS sky130_fd_pr__res_high_po w=1.41 l=79.79 $ 5.0 uA at tt, w 1.41u against poly CD, a width that the kit characterises

* Copy the core current into PB
xpb_n1 PB NB pbstack VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, 2.3 uA
xpb_n2 pbstack NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series
xpb_p PB PB VIN VIN sky130_fd_pr__pfet_01v8 W=8.85 L=2 nf=1 ad=2.57 as=2.57 pd=18.28 ps=18.28 $ unit current density, W above 7u keeps the unit's model bin

* Bias NC from a cascode replica
xnc_p NC pmirror VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter copy, 1.25 uA
xnc_n1 NC NC ncstack1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four cascode units in series, one cascode Vgs at a quarter current
xnc_n2 ncstack1 NC ncstack2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xnc_n3 ncstack2 NC ncstack3 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xnc_n4 ncstack3 NC ncres VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xnc_r ncres VSS VSS sky130_fd_pr__res_high_po w=0.35 l=229 $ 0.28 V at tt, sink drain at 0.30 V

* Filter the core resistor top into PC
* Put this PMOS in an n-well of its own at VSS, where it works in accumulation at 3.2 to 6 fF/um2.
xpc_r rtop PC VSS sky130_fd_pr__res_high_po w=0.35 l=3000 $ 3 MOhm, corner 3.8 to 8.4 kHz
xpc_c VSS PC VSS VSS sky130_fd_pr__pfet_01v8 W=125 L=20 nf=5 ad=21.75 as=21.75 pd=76.74 ps=76.74 $ 8 pF at ff_hot, L at the model's limit

* Take IBIAS into the bleed reference
* Hang NBL on the diode through a resistor, so the 7 pF of bleed gates stays outside the diode's own loop.
xbl_n IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleed reference, whole 1 uA
xbl_r IBIAS NBL VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, pole near 230 kHz with the bleed gates

* Compare the core against IBIAS
xdet_p sense pmirror VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fifth of the core current
xdet_n1 sense IBIAS detstack1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four references in series, 0.22 uA
xdet_n2 detstack1 IBIAS detstack2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xdet_n3 detstack2 IBIAS detstack3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xdet_n4 detstack3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xdet_rst sense ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset switch, L 0.5u for leakage

* Add hysteresis while busy
xhys_sw sense busy hysstack1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xhys_n1 hysstack1 IBIAS hysstack2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two references in series, 0.46 uA outweighs the kick
xhys_n2 hysstack2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit

* Flag busy until the core runs with IBIAS
xbusy_n1 busy sense busystack VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xbusy_n2a busystack IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two references, 2 uA against the pull-up
xbusy_n2b busystack IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xbusy_p1 busyup1 VSS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, 0.15 to 0.41 uA, lvt to work from 0.8 V
xbusy_p2 busyup2 VSS busyup1 VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xbusy_p3 busyup3 VSS busyup2 VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xbusy_p4 busy VSS busyup3 VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xbusy_c VIN busy sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, holds busy up on a 10 us ramp
xbusy_set busy EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set switch

* Kick the core while busy
xkick_sw pmirror busy kick VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xkick_n kick IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA copy of IBIAS

* Drive RDY as NOR of busy and ENB
* Keep these PMOS at regular Vth, so RDY stays near VSS while busy lags a rising supply.
xrdy_p1 rdyup ENB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load
xrdy_p2 RDY busy rdyup VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load
xrdy_n1 RDY busy VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 20 fF load
xrdy_n2 RDY ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 20 fF load

* Clamp the block while disabled
xoff_pm pmirror EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core mirror to VIN, L 0.5u for leakage
xoff_pb PB EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB to VIN
xoff_nb NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB to VSS
xoff_nc NC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NC to VSS
xoff_ib IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IBIAS to VSS, bleed off

.ends mahlo_bias
