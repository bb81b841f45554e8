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
* Separate W 2 instances are kept because the kit shifts Vth by total width, and
* one device of that many fingers carries 2 to 3% more than 130 copies at ss and 2% less at ff.
xsink1 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink6 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink7 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink8 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink9 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink10 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink11 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink12 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink13 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink14 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink15 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink16 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink17 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink18 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink19 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink20 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink21 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink22 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink23 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink24 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink25 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink26 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink27 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink28 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink29 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink30 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink31 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink32 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink33 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink34 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink35 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink36 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink37 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink38 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink39 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink40 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink41 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink42 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink43 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink44 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink45 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink46 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink47 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink48 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink49 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink50 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink51 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink52 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink53 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink54 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink55 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink56 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink57 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink58 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink59 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink60 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink61 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink62 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink63 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink64 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink65 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink66 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink67 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink68 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink69 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink70 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink71 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink72 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink73 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink74 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink75 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink76 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink77 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink78 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink79 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink80 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink81 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink82 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink83 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink84 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink85 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink86 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink87 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink88 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink89 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink90 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink91 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink92 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink93 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink94 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink95 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink96 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink97 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink98 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink99 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink100 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink101 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink102 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink103 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink104 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink105 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink106 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink107 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink108 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink109 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink110 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink111 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink112 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink113 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink114 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink115 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink116 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink117 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink118 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink119 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink120 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink121 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink122 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink123 sink NBL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mahlo_cout
