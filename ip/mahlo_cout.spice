* MAHLO output capacitor and bleed
.subckt mahlo_cout VIN VSS VOUT NBL EN
* VIN is not used inside and is kept for the common port list

* Output capacitor
* 55 units of 30 x 30 um at 1.82 pF each, 100.0 pF at nominal
xcap1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap24 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap25 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap26 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap27 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap28 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap29 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap30 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap31 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap32 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap33 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap34 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap35 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap36 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap37 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap38 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap39 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap40 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap41 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap42 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap43 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap44 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap45 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap46 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap47 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap48 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap49 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap50 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap51 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap52 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap53 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap54 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap55 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Enable switch
* W/L 20, so the sink keeps 0.6 V or more of Vds at 1.62 V, ss -20 C and VOUT 1.15 V
xswitch VOUT EN sink VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bleed sink
* 123 copies of the W 2 L 4 reference diode in the bias block, 123 uA from 1 uA, so that Iq stays under 290 uA at tt.
* The copies are one W 2 instance with m = 123, because the kit shifts Vth by total width, and
* one device of that many fingers carries 2 to 3% more than 130 copies at ss and 2% less at ff.
xsink sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=123 $ one mismatch draw for all copies, which overstates the bleed spread
.ends mahlo_cout
