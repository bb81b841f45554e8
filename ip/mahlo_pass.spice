* MAHLO pass device
.subckt mahlo_pass VIN GATE VOUT
xmp VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=1200 L=0.2 nf=240 ad=174 as=175.45 pd=1269.6 ps=1280.2 $ 10 mA at ss -20 C with GATE near 0.4 V, L 0.2, where DIBL no longer spoils the mirror ratio
.ends mahlo_pass
