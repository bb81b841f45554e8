* MAHLO clocked comparator
.subckt mahlo_cmp VIN VSS INP INN NB ON CLK OUT

* isolate the pins from the pair's gate capacitance
* The latch's kick reaches the gates through the pair's Cgd, and these resistors divide it against the pins' 10 to 11 kOhm.
xrinp INP inpg VSS sky130_fd_pr__res_high_po w=0.35 l=130 $ 130 kOhm at tt, 109 kOhm at low resistance and -20 C
xrinn INN inng VSS sky130_fd_pr__res_high_po w=0.35 l=130 $ matched to xrinp, carries no DC current

* tail, two NB units switched by ON
xtail1 tailm NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NB unit, 5 uA
xtail2 tailm NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NB unit, 5 uA
xtailsw tail ON tailm VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 10 uA, keeps the units' Vds

* preamplifier, resistor loads for a gain that follows the bias
xm1 von inpg tail VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ 300 um2 for 0.19 mV sigma Vth, gm/ID about 25 at 5 uA
xm2 vop inng tail VSS sky130_fd_pr__nfet_01v8 W=120 L=2.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ matched to xm1
xrl1 VIN von VSS sky130_fd_pr__res_high_po w=0.69 l=273 $ 130 kOhm, 0.65 V at 5 uA, gain about 16
xrl2 VIN vop VSS sky130_fd_pr__res_high_po w=0.69 l=273 $ matched to xrl1, 0.15% sigma at 188 um2
* Hold the outputs with 0.8 pF each: the latch's pair kicked them by 0.67 V when it loaded them, 1.9 mV at the INP pin.
xcl1 von VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, 0.1 us with the load, settles within the 1 us period
xcl2 vop VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matched to xcl1

* second stage, its offset divided by the first stage's gain
* Add this stage because the first one's gain falls to 10 at ff_hot, where the latch's own offset came through.
xtail3 tail2m NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NB unit, 5 uA, keeps the total under 20 uA
xtailsw2 tail2 ON tail2m VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV at 5 uA, keeps the unit's Vds
xm3 vop2 von tail2 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 um2 for 0.7 mV sigma Vth before the gain of 10, weak inversion at 2.5 uA
xm4 von2 vop tail2 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xm3
xrl3 VIN vop2 VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.5 V at 2.5 uA, gain about 10
xrl4 VIN von2 VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ matched to xrl3
* Hold the outputs with 0.4 pF each: the latch's reset lifted them 1.2 V above VIN without it.
xcl3 vop2 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 0.11 us with the load, settles within CLK's high half
xcl4 von2 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to xcl3

* evaluate while CLK is low and ON is high
xonbn onb ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inverter of an inv_1's size, ON is slow
xonbp onb ON VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter of an inv_1's size
xevp1 evm onb VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ onb outside, so CLK does not charge evm while off
xevp2 ev CLK evm VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 10 fF of latch gates
xevn1 ev CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ends the decision at CLK's rising edge within 0.2 ns
xevn2 ev onb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ holds the latch in reset while ON is low

* StrongARM latch, q1 falls when INP is above INN
* Its offset enters divided by both stages' gain, 90 at ff_hot; at 10 from one stage its input pair needed 16 um2.
* Keep the cross-coupled pairs small and fast: at 6 um2 both outputs fell below half VIN before they parted.
xlt lsrc ev VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, a decision within 2 ns at ss_cold
xli1 d1 vop2 lsrc VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 16 um2, at 8 um2 the latch's offset set 2.5 mV at 3 sigma at ff_hot
xli2 d2 von2 lsrc VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matched to xli1
xln1 q1 q2 d1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2, its offset enters after the input pair's gain
xln2 q2 q1 d2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xln1
xlp1 q1 q2 VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2, acts last in the decision
xlp2 q2 q1 VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlp1
xrq1 q1 ev VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, precharges in 1 ns
xrq2 q2 ev VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, precharges in 1 ns
xrd1 d1 ev VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, clears the pair's drains
xrd2 d2 ev VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, clears the pair's drains

* invert both latch outputs into set and reset, equal loads
xsn s q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum load on q1, same as on q2
xsp s q1 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 size
xrn r q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to xsn
xrp r q2 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsp

* hold the decision in a NOR latch, cleared while ON is low
xqbn1 qb s VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nor pull-down, inv_1 size
xqbn2 qb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nor pull-down, inv_1 size
xqbp1 qbm q VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice an inv_1's width
xqbp2 qb s qbm VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice an inv_1's width
xqn1 q r VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nor pull-down, inv_1 size
xqn2 q qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nor pull-down, inv_1 size
xqn3 q onb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nor pull-down, inv_1 size
xqp1 qm1 onb VIN VIN sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, three times an inv_1's width
xqp2 qm2 qb qm1 VIN sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, three times an inv_1's width
xqp3 q r qm2 VIN sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, three times an inv_1's width

* drive OUT, high when INP is above INN
xon OUT qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inv_1 size, drives a flip-flop's D input and its wire
xop OUT qb VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 size
.ends mahlo_cmp
