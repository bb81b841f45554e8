* MAHLO error amplifier
.subckt mahlo_ea VIN VSS INP INN CC GATE NB PB NC PC RDY EN ENB NBL
* NC is reserved for an NMOS cascode and is not used in this cut

* tail, a floor in proportion to absolute temperature and a share that follows the pass current
* The floor sets w_u at no load, which must stay below the Miller crossover with 200 pF of PLL decoupling.
* That crossover times Cc barely moves with temperature or the resistor and capacitor corners, so the floor
* keeps gm1 of the weak-inversion pair flat over temperature: a Widlar source on NB, whose n U_T ln(K) across
* its resistor rises with T.
xmtb tail NB tw VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four NB units, 1.6 uA at tt, 1.2 uA at ss_cold, 2.3 uA at ff_hot
xrtw tw VSS VSS sky130_fd_pr__res_high_po w=0.69 l=199 $ 94 kOhm, 0.15 V at tt; its mismatch moves only the common mode
xmtf tail NBL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 uA from IBIAS, lifts gm1 at ss_hot for the accuracy row
xmsp sense GATE VIN VIN sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one diode unit, 1/238 of the pass current
xmsn sense sense VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 42 uA at 10 mA
xmtt tail sense VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1/7 of the sense current, about 6 uA at 10 mA

* input pair, INP folds on the mirror side and INN on the output side
xm1 fm INP tail VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 um2 for flicker, gm/ID 23 at 2.5 uA
xm2 fo INN tail VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xm1

* folding-source bias, one NB unit into a degenerated diode
xmbn pbl NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NB unit
xmbp pbl pbl pbs VIN sky130_fd_pr__pfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one sixth of a folding source
xrbp VIN pbs VSS sky130_fd_pr__res_high_po w=2.85 l=264.88 $ 30 kOhm, six times the source resistor, at the kit's 2.85 um width

* folding sources, 30 uA each, degenerated to cut their flicker
* Their current error, divided by gm1, is the largest random offset at light load, where the tail is small.
xmfm fm pbl fm_t VIN sky130_fd_pr__pfet_01v8 W=60 L=4 nf=4 ad=8.7 as=13.05 pd=62.32 ps=93.48 $ gm R about 2, 240 um2 for matching, even fingers for a common centroid
xmfo fo pbl fo_t VIN sky130_fd_pr__pfet_01v8 W=60 L=4 nf=4 ad=8.7 as=13.05 pd=62.32 ps=93.48 $ matched to xmfm
xrfm VIN fm_t VSS sky130_fd_pr__res_high_po w=5.73 l=91.08 $ 5.2 kOhm, 0.14 V drop keeps 0.35 V at 1.62 V, 522 um2 for matching
xrfo VIN fo_t VSS sky130_fd_pr__res_high_po w=5.73 l=91.08 $ matched to xrfm

* cascodes, gate PC near VSS, 27 uA each for the Cc pole gm/Cc
xmcm dm PC fm VIN sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ gm about 0.4 mS
xmco x PC fo VIN sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ matched to xmcm

* degenerated mirror, its diode's drain shifted down to X's level at light load
* X sits near 0.5 V at no load and ff 105 C, where the mirror's output would otherwise see 0.4 V less than its diode.
xrsd dm dmd VSS sky130_fd_pr__res_high_po w=2.85 l=90 $ 10.4 kOhm, 0.3 V at 29 uA
xmmd dmd dm sm VSS sky130_fd_pr__nfet_01v8 W=34.32 L=1.07 nf=8 ad=4.976 as=6.2205 pd=36.64 ps=45.8 $ 36.7 um2 against its offset and flicker, which puts the mirror pole near 41 MHz at tt, W/L 32 keeps the diode low at ff 105 C
xmmo x dm so VSS sky130_fd_pr__nfet_01v8 W=34.32 L=1.07 nf=8 ad=4.976 as=6.2205 pd=36.64 ps=45.8 $ matched to xmmd
xrmd sm VSS VSS sky130_fd_pr__res_high_po w=5.73 l=108.8 $ 6.2 kOhm, 623 um2 for matching, gm R about 3 for flicker, 0.17 V drop sets the X floor
xrmo so VSS VSS sky130_fd_pr__res_high_po w=5.73 l=108.8 $ matched to xrmd

* Miller capacitor onto the mirror-side folding node, and the capacitance at X
* The top plate c0 is on fm, so the bottom plate and its parasitic sit on CC, which the top level ties to VOUT.
xcc fm CC sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7 $ 2 pF, f_u from 1.4 MHz at no load to 4.0 MHz at 10 mA at tt, cascode pole gm_cas / (Cc + C_fm) near 38 MHz
xcx x VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF beside the second-stage gate, holds the Miller loop at 1 pF

* second stage into the diode that the pass device mirrors, N = 14
xm5 GATE x s2 VSS sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 $ L 0.5 keeps it below the standing current with X at its floor at ff 105 C, W 600 limits its Cgd at X
xr5 s2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.15 $ 0.19 kOhm, flattens gm over load, at the kit's 5.73 um width
xmd GATE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=85 L=0.2 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22 $ pass width over 14, L 0.2 holds the ratio within 10 to 17 at every corner and load
xms GATE PB VIN VIN sky130_fd_pr__pfet_01v8 W=240 L=2 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ 60 uA standing current in stage 2, not in the diode, lifts gm5 at light load

* delay RDY by about 5 us so that the folding nodes settle before the hold is released
xmdc delay PB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.15 uA, 1/40 of a PB unit
xmdr delay rdyb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the delay while RDY is low
xmdcap VSS delay VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.9 pF of gate
xmri rdyb RDY VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp rdyb RDY VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdi1n held delay VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L limits the current on the slow edge
xmdi1p held delay VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdi2n ready held VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdi2p ready held VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold GATE at VIN and X at VSS until the delayed ready and while EN is low
xmh1 GATE ready VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh2 GATE EN VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1 x held VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2 x ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge the output through CC, which the top level ties to VOUT, while the hold is on
* The off pass device leaks about 11 uA at 105 C, which would lift VOUT with IBIAS absent.
xmpd CC held VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 5 kOhm when on at 105 C
.ends mahlo_ea
