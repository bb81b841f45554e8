# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic, at tt unless a corner is named, in `signoff sim` runs of the benches made on the circuit as it stood at the time of the note.

## Second stage out of range at 10 mA
The first second-stage device (W 40 um, L 0.5 um, 0.5 kOhm in its source) needed X at 1.31 V at tt and 1.54 V at ss_cold to carry 400 uA, so the output cascode fell into triode and VOUT dropped to 1.023 V at ss_cold. The cause was too little width for the current and too much degeneration drop. The device was widened (W 200 um, L 0.2 um) and the source resistor cut to 0.2 kOhm.

## Miller loop reads near 180 degrees at its crossing
With Cc at 5 pF, 50 uA in the cascodes' branch and 3.2 pF at X, the CC probe crossed 0 dB at 8 to 20 MHz with its phase within 5 to 35 degrees of 180, although a load kick showed the circuit stable. The cause is that the Miller loop crossover sat only two to four times above the main loop's unity-gain frequency, and that the pole gm_cas / Cc (near 7 MHz) lies inside the Miller loop. These attempts were run, each with the loop bench at tt (least distance from 180 degrees over both probes and every load):

| attempt | least margin at tt |
|---|---|
| first cut, Cc 5 pF, 3.2 pF at X, N = 25 | about 5 degrees |
| tail 5 uA, Cc 3 pF, X 1 pF, cascodes 27 uA, N = 12 | 23 degrees |
| second stage W 600 um, L 0.5 um, 0.15 kOhm, 45 uA standing current, mirror W/L 32 | 30.9 degrees (12.4 at ff_hot) |
| intermediate circuit, second stage W 400 um, L 0.5 um, 0.2 kOhm | 29.0 degrees |
| the same with Cc 4 pF | 18.7 degrees |
| the same with X 0.6 pF | 19.7 degrees |
| the same with pass device and diode at L 0.25 um | 14.2 degrees |
| the same with cascodes at 36 uA | 31.6 degrees, with 5.5% accuracy at ff_hot |

The third line is the circuit as it stands, and the last four were run on the intermediate circuit of the fourth. The row stays open with that figure.

## Mirror-side cascode in triode
A small mirror device (W 2 um, L 0.5 um) with 10 kOhm in its source put the mirror diode at 1.15 V against 1.25 V at the folding node, so the mirror-side cascode had 0.1 V across it and its gm fell to a third. The mirror was widened to W 8 um.

## Mirror flicker noise
With 4 um2 mirror devices and 5 kOhm of degeneration, the two mirror devices gave 107 uVrms each at VOUT and the total was 155 uVrms against the 80 uVrms limit. The cause was too little gate area for the flicker and too little degeneration. The mirror devices were made 16 um2 (W 8 um, L 2 um) with 10 kOhm each, and the total fell to 63 uVrms.

## Overshoot after an enable toggle or late IBIAS
With VIN settled, an EN toggle gave 14% overshoot and IBIAS arriving 100 us late gave 27%, while the VIN-ramp start-up stayed under 0.4%. The hold on GATE and X was released as soon as the multiplier ran, while the folding nodes were still near VSS. Cc then could not hold back VOUT, which rose at about 14 V/us. The amplifier now delays RDY by about 5 us (a small current charging a MOS capacitor) before it releases the hold, and the overshoot fell to 0.02% and 0.07%.

## Divider switch resistance at 1.62 V
The first transmission gates (nfet and pfet of W 4 um) showed 4.9 kOhm at FB at ss_cold, because the lvt nfet is nearly off with its source at 0.9 V. The pfet was widened to W 8 um and the nfet cut to W 2 um, giving 2.7 kOhm.

## Bleed mirror ratio
One bleed device of W 260 um with 130 fingers gave 135.9 uA at ss_cold and 129.0 uA at ff_hot, against about 132 uA for 130 separate W 2 um copies, because the kit's threshold depends on the total width. The bleed is made of 130 separate instances of the reference device.

## Load kick at no load
The loop bench first kicked the load through the bench's 100:1 load mirror, whose gate charges with only 0.1 uA at no load, so the kick took tens of microseconds and the ringing test read 6.4. The kick is now a bench current step with a 10 ns edge beside the load sink.

## Loop out of range at ss_cold and 10 mA
At 1.62 V and -20 C the pass device has only 0.42 V across it, so it mirrored the diode at about 8 to 1 instead of 12 to 1. The second stage then carried 1.27 mA, X rose until the output cascode left saturation, and VOUT fell to 1.155 V. The pass device and its diode were widened together (720 um and 60 um) and the second stage widened, and VOUT at 10 mA is now 1.200 V at ss_cold.

## Loop saturated at ff_hot and light load
At 1.98 V and 105 C the bias current is about 1.5 times its tt value, so the degenerated mirror's diode sat at 1.29 V, the mirror-side cascode had 30 mV across it, and X could not fall below about 0.45 V. A short second stage (L 0.15 um) still carried more than its 20 uA standing current there, so the pass device could not be turned down and VOUT rose to 1.96 V at no load. The mirror was made W 32 um, L 1 um, which lowers its diode, its resistors were cut to 8 kOhm, which lowers the floor of X, the second stage was made L 0.5 um, and the standing current 45 uA. Without mismatch, the worst point at ff_hot is now 0.9% from 1.20 V.

## PSRR at ss_hot with more second-stage degeneration
With 0.2 kOhm in the second-stage source, X at ss_hot and 10 mA rose near the top of its range, the loop gain fell, and PSRR at 10 kHz dropped to 23.5 dB. The resistor was cut to 0.15 kOhm, which gives 41 dB there.

## Bias start-up below 1.2 V
The bias block's ready detector first used a pfet_01v8 pull-up that stayed off below about 1.1 V, so RDY rose only at 1.17 V. A stack of four long lvt devices replaced it. A regular-Vth NOR is kept after it, since an lvt NOR let RDY follow VIN from 0.35 V while the detector lagged the ramp.

## Bias kick lifting its own detector
The 1 uA kick current raised the detector's sense node before the multiplier ran by itself, so the kick could switch off too early. A pull-down on the sense node while the kick is active gives the detector hysteresis.

## PC filter switch
A switch that shorted the PC filter resistor during start-up knocked the multiplier off its operating point (32% low at tt with IBIAS removed). The switch was removed, so PC settles with its 3 MOhm and 8 pF filter, at 0.72 to 0.89 of its final value 40 us after RDY.

## Output lifted by pass-device leakage with IBIAS absent
With IBIAS absent and EN high at ff_hot, GATE was held at VIN but the 720 um pass device still leaked about 11 uA into the divider, since the bleed is off without IBIAS, and VOUT rose to 0.68 V. The amplifier now pulls CC, which the top level ties to VOUT, to VSS through a small NMOS while the hold is on, and VOUT stays at 53 mV.

## Offset from the degeneration resistors
The first degeneration resistors were 0.69 um wide, so their mismatch set the current error of the folding sources and the mirror. With gm1 near 55 uS that error reached 2.4% at VOUT in 30 samples at ff_hot. The resistors were widened to 2 um at the same value, and the worst sample fell to 1.64%.

## Amplifier layout: body ties on units with an even finger count
In the first extraction of the input pair (`signoff extract signoff/core.toml mahlo_ea`), fm was shorted to VSS. A unit with an even finger count has a stripe at its centre, where the row placer also drops the guard ring's body stub. The input pair, mirror and folding-source units (two fingers each) therefore carry no body stub of their own, and their shared rings are tied through the dummy units at each end of the row.

## Amplifier layout: dummies in the input pair's diffusion
Dummy fingers at the ends of the input pair's diffusion, with drain and source on fm and gate on VSS, were kept by LVS as extra devices, since their terminals are not all shorted. Every dummy is now a unit of its own with drain, gate, source and body on the rail, which LVS drops.

## Amplifier layout: length of the folded xrbp
Eleven legs of 24.03 um in the generator's serpentine gave an extracted length of 243.7 um against the 264.3 um that the eleven legs add up to, because Magic counts the ten bends short. Each leg is now 25.898 um, so that the extracted length equals the schematic's.

## Amplifier layout: Cc's plates shorted
The first wire to Cc's top plate landed on the generator's bottom-plate contact strip, the tallest met4 shape in the cell, and LVS found no capacitor at all. The wire now lands on the widest met4 shape, which is the top plate.

## Amplifier layout: resistor implant spacing
Abutted resistor units of the same kind, which share one guard-ring side, leave their poly-resistor implants 0.73 um apart against the 0.84 um of rule rpm.2. The implant is bridged across the shared ring side.

## Bias layout: well and implant spacing between unlike neighbours
Unlike device cells placed side by side with their guard rings 0.6 um apart left their n-wells 0.24 um apart (nwell.2a, 1.27 um) and their ring implants 0.35 um apart (nsdm.1 and psdm.1, 0.38 um), in both DRC decks on mahlo_bias. The cause is that each generated cell carries its own well and implant, which stop short of the ring gap. The gap between unlike rings is now 0.5 um, which also keeps the poly-resistor implants 0.88 um apart (rpm.2, 0.84 um), and the script fills n-well and ring implant across it.

## Bias layout: body ties between short devices' stripes
A body tie at the middle of a ring's top side fell between the source and drain stripes of the 0.5 um devices, and its via pads came within 0.12 um of the stripes' pads (met1.2 and met2.2). Each device's body is now tied at the top of its ring's left side, clear of its stripes, and the met2 tracks are as wide as the via1 pads, so that two pads on one track leave no notch.

## Bias layout: MIM capacitor plates shorted
With the spines moved over the rows, the met4 wire from VIN to xbusy_c's top plate crossed the generator's met4 strip on the bottom plate, and LVS found the cap's plates on one net. The cap is now placed turned half round, so that the strip faces away from the spines.

## Bias layout: snake resistor lengths
Magic extracts a snake resistor from the kit's generator a few micrometres shorter or longer than the number of legs times the leg length (225.59 um for seven legs of 32.71 um, 3008.5 um for 101 legs of 29.7 um), and the generator rounds the leg length, so LVS found xnc_r and xbl_r 1.5% and 3.9% short. The leg lengths were set from `signoff extract signoff/core.toml mahlo_bias`, which now reads 229.02, 99.99, 3000.46 and 79.8 um against 229, 100, 3000 and 79.79 um.

## Miller loop margin and mirror ratio
With the Miller loop probed at CC and the main loop open at AC, the first cut read 36.6 degrees at tt, at the Miller loop's crossing of 28.5 MHz at 10 mA. Its crossover, Cc gm5 (gm_p / gm_d) / (C_X Cout), lay on the cascode pole gm_cas / (Cc + C_fm) near 24 MHz at 10 mA, and the pass device at L 0.15 um mirrored its diode at 6.3 to 32 to 1, which lowered the GATE pole at ff_hot. The pass device and the diode were moved to L 0.2 um, Cc was cut to 2 pF and the designed capacitance at X raised to 1.5 pF. These attempts were run with `signoff sim signoff/mahlo.toml loop` on copies of the schematic (least signed margin over both probes and every load):

| attempt | tt | ff_hot | other rows |
|---|---|---|---|
| first cut, Cc 3 pF, C_X 1 pF, N 12 at L 0.15 um | 36.6 | | |
| pass W 1200 um and diode W 100 um at L 0.2 um, Cc 2 pF, C_X 1.5 pF | 52.4 | 45.0 | |
| the same with N 16 | 42.2 | 43.3 | |
| N 12, standing current 60 uA | 52.2 | 48.7 | Iq 298.7 uA at tt |
| the same, mirror W 24 um L 0.75 um | 57.1 | 49.1 | noise 77.2 uVrms at ss_hot |
| the same, cascodes W 120 um | 55.8 | 48.7 | |
| N 14, second stage W 900 um, C_X 0.87 pF, bleed 123 uA | 46.2 | 46.0 | xmco 128 mV above Vdsat at ss_hot |
| N 14, second stage W 600 um, C_X 1.5 pF, mirror W 24 um L 0.75 um | 51.7 | 49.4 | noise 77.2 uVrms at ss_hot |
| the same, mirror W 32 um L 1 um | 46.4 | 47.1 | noise 66.3 uVrms at ss_hot |
| the same, mirror W 28 um L 0.875 um, resistors at 2.85 um | 49.4 | 49.1 | noise 71.1 uVrms, PSRR 45.0 dB at ss_hot, Iq 289.4 uA |
| mirror W 32 um L 1 um, cascodes L 0.35 um | 47.2 | | xmco 70 mV above Vdsat at ss_hot with the W 28 um mirror |

The second line from the bottom is the circuit as it stands. It reads 50.4 degrees at ss_cold and ss_hot. A larger N lifts the crossover at every load, since gm_p / gm_d follows it, and a wider second stage adds its gate and Cgd at X, which widens the spread of the crossover over load. The smaller mirror gains about 5 degrees at 10 mA, but its flicker then sets the output noise. The 55 degrees aimed at for tt were not reached.

## Amplifier layout: snake leg on half a grid step
After the resize, xrbp (264.88 um at 2.85 um) is drawn as eleven legs of the generator's serpentine. Magic extracted 264.82 um for legs of 26.12 um and 264.93 um for legs of 26.13 um, which is 22.5 um short of eleven legs, but 266.83 um for legs of 26.125 um, half a grid step between them. The legs are 26.13 um long, on the 0.01 um grid, and `signoff extract signoff/core.toml mahlo_ea` reads 264.93 um. The other resistors of the amplifier are straight and extract at their drawn lengths (2 x 35.39, 2 x 22.35 and 2.15 um against 70.77, 44.69 and 2.15 um).

## Amplifier gain row set from the wrong budget
The row ea_gain first asked for 60 dB, the plan's budget for the whole loop gain at DC, from the gain into GATE alone. `signoff sim signoff/core.toml core_ea` read 35.1 dB at tt, 34.7 at ss_cold, 33.7 at ss_hot and 33.5 dB at ff_hot on the extracted amplifier. A copy of the bench that also printed v(x) gave 40.7 dB from the input pair to X and -5.8 dB from X to GATE at tt, because the second stage works into the diode that the pass device mirrors. The row now asks for 20 dB, which with the pass device's 24.6 dB from GATE to VOUT and the divider's 2.5 dB keeps the 40 dB of DC loop gain that the PSRR limit at 10 kHz needs. The bench prints that loop gain too (57.2 dB at tt).

## Amplifier layout: mirror length on the generator's grid
Magic's nfet_01v8 generator draws the mirror's L of 0.875 um as 0.88 um, on its 0.01 um grid, and the extraction carries L 0.88 um for xmmd and xmmo. The 0.6% lies within LVS's 1% and is the same for both halves of the mirror, so the mirror stays drawn with the generator.

## Amplifier layout: wiring at the mirror node dm
With the rows stacked as input pair, mirror and second stage, logic, resistors, folding sources and cascodes, and diode, dm ran from the mirror in the second row to the cascodes in the fifth. Magic extracted 69 fF on dm, 283 fF on GATE and 204 fF on X. The loop bench on the extracted bias and amplifier (`signoff sim signoff/mahlo.toml loop`, with both blocks' layouts named in the configuration) then read 44.0 degrees at tt and 44.6 at ff_hot, both at the Miller loop at 10 mA, against 49.4 and 49.1 degrees on the schematic. Lumped capacitors added to a copy of the schematic (loop bench at tt, 50 pF of PLL decoupling) showed that the wiring at dm cost about 5 degrees, the 88 fF that Magic extracts between Cc's plates in addition to the device about 2 degrees, and the rest of the wiring at fm under 0.5 degrees, while the wiring at X gained about 3 degrees. The folding and cascode row now sits directly above the mirror row, and the mirror at the right end of its row under the spines. dm fell to 52 fF and GATE to 262 fF, and the loop bench on the extraction reads 45.6 degrees at tt and 46.2 at ff_hot. With 30 pF of PLL decoupling it reads 41.8 degrees at tt and 41.7 at ff_hot, below the 45 degrees of the row phase_margin_pll_range. The loop bench was not run on the extraction at ss_cold or ss_hot.

## PLL decoupling range on the extracted core
With both blocks simulated from their extraction, the loop bench read 45.6 degrees at tt, 46.7 at ss_cold, 47.0 at ss_hot and 46.2 at ff_hot with the bench's 50 pF of PLL decoupling, so the row phase_margin holds at every corner. At the ends of the 30 to 70 pF range that the schematic supports, the least margin fell to 41.8 degrees at tt (30 pF, Miller loop at 10 mA), 43.0 at ss_cold and 43.2 at ss_hot (30 pF) and 41.7 and 42.8 degrees at ff_hot (30 pF at the Miller loop and 10 mA, 70 pF at the main loop and no load). The two ends pull apart. The Miller loop at 10 mA wants a lower crossover, and the main loop at no load at ff_hot, where the bias runs about 1.5 times its tt current and the unity-gain frequency reaches 5 MHz, wants a higher one.

These attempts were run with `signoff sim signoff/mahlo.toml loop` at tt and ff_hot (`--at cpll=30p,70p` for the range ends) on copies in which the extracted amplifier netlist stands in for the schematic with one value changed, so that the layout's capacitance is kept. The figures are the least signed margin at 50, 30 and 70 pF.

| attempt | tt | ff_hot | other rows |
|---|---|---|---|
| as drawn, Cc 2 pF, C_X 1.5 pF, xr5 0.19 kOhm | 45.6 / 41.8 / 49.0 | 46.2 / 41.7 / 42.8 | PSRR 45.1 dB and noise 70.2 uVrms at ss_hot |
| C_X 1.2 pF, xr5 0.40 kOhm | 55.1 / 50.9 / 55.0 | 46.1 / 48.6 / 42.4 | PSRR 30.9 dB at ss_hot |
| C_X 1.5 pF, xr5 0.40 kOhm | 55.8 / 54.6 / 52.6 | 43.5 / 48.0 / 39.9 | |
| C_X 1.2 pF, xr5 0.53 kOhm | 56.7 / 53.7 / 53.5 | 44.5 / 49.0 / 40.8 | |
| C_X 1.2 pF, xr5 0.40 kOhm, bleed 140 uA | | 48.6 / 48.4 / 44.9 | Iq over the 300 uA limit |
| C_X 1.2 pF, xr5 0.40 kOhm, tail at about 4 uA | 55.3 / 51.1 / 58.9 | 53.8 / 48.8 / 51.8 | PSRR 29.5 dB and noise 80.5 uVrms at ss_hot |
| as drawn, tail at about 4 uA | 45.8 / 42.0 / 49.2 | 46.4 / 41.9 / 50.3 | PSRR 43.5 dB and noise 81.1 uVrms at ss_hot |
| second stage wider (half its fingers at 1.5 times), xr5 0.28 kOhm | 54.3 / 53.2 / 51.1 | 41.4 / 45.6 / 38.1 | PSRR 43.3 dB at ss_hot |
| Cc 1.9 pF | 47.9 / 44.1 / 51.3 | 43.0 / 44.0 / 39.4 | |
| Cc 1.9 pF, C_X 1.6 pF | 49.8 / 46.1 / 51.9 | 42.1 / 45.8 / 38.7 | |
| Cc 2.2 pF, C_X 1.75 pF | 43.5 / 39.9 / 46.8 | 43.8 / 39.4 / 47.7 | |

More degeneration in the second stage flattens its gm over load and gains about 10 degrees at tt, but at ss_hot and 10 mA it lifts X until the output cascode leaves saturation, and PSRR at 10 kHz falls below its limit. A smaller tail current lowers the unity-gain frequency and closes every corner above 48 degrees, but the first-stage loads' noise, divided by gm1, takes the output noise past 80 uVrms. Cc and C_X move the two ends against each other. The circuit as drawn is kept, since it holds every binding row, and the row phase_margin_pll_range stays open with its best figure, 41.7 degrees at ff_hot with 30 pF. The range stated in the datasheet is the one that the schematic supports. With 45 and 55 pF the extracted core reads 44.6 and 46.4 degrees at tt and 45.1 and 45.5 at ff_hot.

## PLL decoupling from 1 to 200 pF
With 1 pF of PLL decoupling the Miller loop failed at 10 mA (35.5 degrees at tt, 34.0 at ff_hot), and with 200 pF the main loop failed at no load (41.6 and 30.0 degrees), on the extracted core. Its unity-gain frequency, gm1 / Cc, then sat near the Miller crossover, which is lowest at no load and 200 pF. The tail now follows the pass current over a floor referred to IBIAS, so w_u is low at light load and unchanged or higher at 10 mA, where the noise and PSRR rows are taken.

Each attempt was run on a copy in which the extracted amplifier netlist, with the change written into it and an estimate of the new wiring, stands in for the schematic (`signoff sim signoff/mahlo.toml loop --at cpll=1p,200p` and `dc`). The margins are the least signed margin in degrees at 1 pF and 200 pF. Accuracy is the dc bench's worst error, nominal or over the samples named.

| attempt | tt | ff_hot | other corners and rows |
|---|---|---|---|
| as drawn before: tail 5 uA from NB, C_X 1.5 pF | 35.5 / 41.6 | 34.0 / 30.0 | accuracy 1.41% over 30 samples |
| tail from NB removed, 1 uA floor, tail share 0.1, C_X MIM 40 um | 56.1 / 72.8 | 51.2 / 73.1 | 56.7 or more at ss_hot and ss_cold; accuracy 7.9% nominal at ff_hot, 12.3% over samples |
| 2.5 uA floor, share 0.07, C_X 40 um | 55.3 / 50.4 | 50.0 / 59.2 | accuracy 2.65% nominal at ff_hot |
| as above with a 10 kOhm level shift at the mirror diode | 54.6 / 50.3 | 49.0 / 57.9 | accuracy 1.33% nominal, 2.02% over 6 samples at ff_hot |
| share 0.14, 13.8 kOhm shift | 54.7 / 49.8 | 47.3 / 57.8 | accuracy 0.58% nominal, 1.69% over 6 samples at ff_hot |
| as above, folding sources W 60 L 4 | | | accuracy 1.41% over 6 samples at ff_hot |
| as above, 12.8 kOhm shift | 54.8 / 49.8 | 48.3 / 57.6 | 43.9 at ss_cold and 200 pF |
| 2.25 uA floor, C_X 36 um | | 45.3 / 62.7 | 51.7 / 50.0 at ss_cold |
| 2.5 uA floor, C_X 36 um | | 45.3 / 59.7 | 46.5 at ss_cold and 200 pF |
| 2.25 uA floor, C_X 38 um | 53.3 / 54.4 | 47.0 / 61.7 | ss_cold 48.6 at 200 pF; noise 47.5 uVrms, PSRR 56.0 dB at ss_hot; accuracy 1.96% over 30 samples |
| 2.0 uA floor, C_X 40 um | | 48.3 / 63.9 | 51.1 at ss_cold; accuracy 2.23% over 30 samples |
| 2.5 uA floor, Cc 2.5 pF, C_X 45.5 um | 50.5 / 57.3 | 42.8 / 64.7 | |
| 2.25 uA floor, C_X 38 um, mirror 6.2 kOhm, shift 15 or 17.4 kOhm | | | VOUT fell to 1.147 V and 0 V at ff_hot |
| as above, shift 12.8 kOhm | | | accuracy nominal 1.189 to 1.197 V at ff_hot, 0.9% low |
| mirror 6.2 kOhm, shift 10.4 kOhm | 54.4 / 54.4 | 48.8 / 61.0 | 48.8 at ss_cold, 200 pF; noise 52.3 uVrms, PSRR 56.7 dB at ss_hot; Iq 290.2 uA; load step 101.9 mV at ss_cold; accuracy 1.74% over 30 samples, and 1.997% when built and drawn |
| as above, floor from NB alone, W 0.9 um L 2 um | 54.5 / 59.5 | 48.7 / 51.3 | at ss_hot the Miller loop's gain at no load never reached 0 dB; accuracy 1.46% over 30 samples |
| floor of a quarter NB unit (W 0.5 um L 2 um) and 1 uA from NBL | 54.4 / 58.4 | 48.7 / 55.7 | 55.0 / 63.7 at ss_hot, 57.3 / 59.2 at ss_cold; accuracy 1.47% over 30 samples |
| floor of an NB unit at L 6 um and 1 uA from NBL | 54.3 / 50.1 | 48.7 / 48.7 | two tt samples of the dc bench fell back to the transient operating point |
| as built: floor of an NB unit at L 8 um and 1.25 uA from NBL | 54.3 / 51.8 | 48.7 / 52.2 | 57.0 / 50.3 at ss_cold; accuracy 1.31% over 30 samples |

The first attempts failed on accuracy, not on the loop. With a small tail, the mirror's output device at X, which sits near 0.5 V at no load and ff_hot, saw 0.4 V less Vds than its diode, and its error was divided by a smaller gm1. A resistor between the mirror-side cascode's drain and the diode's drain lowers the diode's Vds to X's level. Too much shift put the diode in triode at ff_hot, where its Vgs is lowest, and the output collapsed. The random offset then dominated, since the folding sources' current error is also divided by the small gm1. Folding sources of four times the area cut it, and a lighter mirror degeneration gave the mirror's output device more Vds at ff_hot and 1.98 V, where the folding current is highest. A floor referred to IBIAS alone gives the largest gm1 at ss_cold, where the Miller crossover at no load is lowest, and the smallest at ff_hot, where the random offset is largest. Part of the floor now comes from NB, which runs low at ss_cold and high at ff_hot, so the floor follows the Miller crossover over the corners. C_X is set by the Miller loop at ff_hot and 1 pF. Drawn and extracted, the circuit as built reads 48.8 degrees at ff_hot with 1 pF and 50.0 at ss_cold with 200 pF, and 1.351% accuracy over 30 samples (`make signoff`, the run named in the datasheet).

## Operating points through the transient fallback
In the dc bench's first form, each of the 30 points was a cold operating point after `reset`, and one point at ss_cold converged only through ngspice's transient fallback, which can leave the ready delay and the holds unsettled. As one dc analysis with the default iteration limits, the point at 1.80 V and no load, right after 1.71 V and 10 mA, still fell back at tt. The points are now one dc analysis with itl1 and itl2 at 400, and the bench's post fails on any fallback. No point fell back in the 124 dc runs of the last `.ci/run`. The loop bench's operating point before the load kick at 10 uA also fell back at tt on the extracted core (`signoff run signoff/mahlo.toml` noted it). Raising itl1 to 400, in `.control` or as `.options` in the deck, did not remove it. `.options itl1=400 gmin=1e-13` did, at every corner, with the margins unchanged.

## Amplifier LVS against the Miller capacitor's plates
The first drawing of mahlo_ea put Cc's top plate on fm, while the schematic still read `xcc CC fm`, so LVS failed on that one device. The schematic now reads `xcc fm CC`, with the top plate on fm and the bottom plate on CC, as the layout draws it.

## Decoder flow: power grid at 30% utilisation
The first flow run of the trim decoder set CORE_UTILIZATION to 30%, and the power grid step stopped with PDN-0185, because a core of a few hundred square micrometres leaves no room for the stock grid's straps. The decoder is placed at 10% utilisation, which gives a core of 1,942 um2 and a clean grid.

## Decoder netlist: fill and tap cells and the SPEF date
The flow's final Verilog netlist leaves out the fill and tap cells, so a netlist generated from it alone would not be the routed design. mahlo/ctrl_netlist.py takes the logic cells from the final Verilog and the fill and tap cells from the final DEF. The SPEF's date line changes from run to run, so the generator reads only the nets' capacitance, and the generated netlist is the same in every run, as the rebuilt check asks.

## Model: supply rejection without the cascode's body
The first fit carried VIN into the model through the pass device and GATE only. At ss_cold and 10 mA its PSRR at 10 kHz read 48.6 dB against 46.3 dB on the transistors. The cause was that the mirror-side cascode has its body at VIN, so fm follows VIN by gmb / (gm + gmb), about 0.21, and a supply current common to both folding nodes reaches X through the mirror's small error. The model now carries both, and a current into X alone that follows X's voltage. The error fell to 0.6 dB or less at every corner.

## Model: AC fit stuck at 180 degrees
Fitted in one pass from fixed starting values, the AC fit at ss_hot ended with a 44% error and a phasor half a turn off, and the model's PSRR at 10 mA read 6.8 dB high. The fit now runs in stages (VREF runs, VIN runs, both), starts the supply currents from the lowest frequency, and compares phasors relative to the measured ones, which has no jump at 180 degrees.

## Mirror-length fault: gate contacts of two short fingers
Drawn with the unit "w 3.5 l 0.15 nf 2", Magic's generator staggers the gate contacts of the two fingers, one of them on top, and layout/core.py took it for a drain stripe. The extraction lost the labels of X and the mirror and shorted the mirror's drain to its source, and the noise bench read 0.18 uVrms. The planted fault draws the mirror at L 0.15 um as single fingers of W 7 um instead.

## CI time with the routed decoder
The first clean-clone CI run with the model, the logic and the flow took 2,357 s for `make test`, over the 30 minutes that CI aims at. The dc bench's 124 runs took 80% of the simulation time. On the extracted core every point of its dc analysis falls back to ngspice's dynamic gmin stepping, about 3,000 Newton iterations a point, so a run costs what 30 cold operating points cost, and the cost follows the number of transistors. The decoder generated from the first flow run had 190 transistors in four-input cells, more than the amplifier, and the bleed sink was written as 123 separate W 2 um devices. The flow now maps the decoder for area (30 cells of at most three inputs, 132 transistors), and the bleed sink is one W 2 um instance with m = 123, which keeps the kit's Vth of a 2 um device. A dc run at tt fell from 76 s to 42 s with the same figures (`signoff sim signoff/mahlo.toml dc --corner tt --samples 0`, run side by side), and regulate, iq, noise, loop, biasstart and the model bench gave the same figures at tt. The cause of the gmin stepping at every point was not found: tighter or looser tolerances, other iteration limits, another sweep order and node sets from an operating point did not remove it on the extracted core.

## dc bench convergence on the extracted core
On the extracted core a dc run took 45 s at tt (195 to 354 s a sample in CI), because 27 of its 30 points went through ngspice's dynamic gmin stepping, about 2,400 Newton iterations a point. The cause, which the note on CI time did not find, is the HSPICE compatibility mode that the sign-off tool's .spiceinit sets (ngbehavior=hsa): in that mode ngspice solves every point of a dc analysis as a new operating point from the devices' junction start, not from the point before, so the sweep order and the step from one line to the next did not matter. A dc sweep of a source tied to nothing stepped at each of its three points, raising itl2 from 400 to 20,000 changed nothing, and each point first spent all of itl1 in Newton from the junction start. Nodesets on VOUT, FB and ENB let every point converge without stepping at tt, but at tt sample 1, whose VOUT sits 7 mV lower, 28 points stepped again: the nodesets hold the loop open, and a few millivolts at FB then drive the amplifier to a rail.

The bench now holds the 30 points one after the other in one transient, 20 us each after a 1 us edge, from one operating point at 1.62 V and no load, and reads each at the end of its hold. The no-load points come first, since the load mirror's gate, held by leakage alone at no load, does not come back within a hold, and the first load is 10 mA, since from no load to 10 uA the gate charged from 0.1 uA alone and was not settled after 20 us. It integrates with Gear, since with the trapezoidal rule VOUT rang by up to 88 uV at the held points. The bench prints the largest change of VOUT over the last 5 us of a hold and its post fails above 10 uV; it read 0.08 to 0.16 uV at tt, ss_cold, ff_hot and two tt samples. Only the transient's operating point steps gmin. `signoff sim signoff/mahlo.toml dc --corner tt --samples 0 -j 1` took 45.4 s before (runs/dc_tt_before) and 7.7 s after (runs/dc_tt_after), and 47.9 s against 7.7 s run under the same load; ss_cold took 52.3 s before and 7.7 s after and ff_hot 26.2 s and 8.3 s, each pair of corners run side by side, and tt with two samples at `-j 2` 100.7 s and 13.8 s. Every printed VOUT agrees within one count of its last digit, 10 uV. At full precision the 30 points agree within 0.8 uV at tt and 9.4 uV at ss_cold and ff_hot, where the old dc figures were up to 9.6 uV from a dc run at reltol 1e-6 and the new ones within 0.9 uV. The no-load currents differ by under 0.1 pA.

The transient's own operating point at 1.62 V still fell back to ngspice's transient operating point in two tt mismatch samples of a trial circuit for the PLL decoupling range, after gmin and source stepping failed. The transient now starts unpowered and ramps VIN to 1.62 V in 10 us, as at start-up, and holds the first point 110 us. No point steps gmin since, and a dc run at tt with two samples and at ff_hot took 11 s at `-j 4`.

## Model fit: amplifier input held at 0 V by the transient fallback
With the tail that follows the pass current, the fit's amplifier bench at ss_hot and 100 uA found no operating point by gmin or source stepping, on the extracted core. ngspice then took its transient operating point, in which the 1 F that holds the amplifier input at AC kept FBA at 0 V, so VOUT sat at VIN and the AC fit ended with a 51% error (`signoff run signoff/mahlo.toml` in `make signoff`). Raising itl1 with gmin at 1e-13, as in the loop bench, and node sets on VOUT, FBD and FBA did not help. A 1 TOhm shunt from every node (`.options rshunt=1e12`) converges every load at every corner. The fit now also refuses an operating point whose amplifier input sits more than 50 mV from VREF.

## Model: closed regulator at 2.25 V
After that fix, the model's closed regulator at ss_cold and 10 mA settled at VOUT = 2.25 V, with the noise error at 503%, while the same card had given 1.1975 V before (`signoff sim signoff/mahlo.toml model --corner ss_cold`). The model's pass device holds only in saturation, and its tail share grew with the pass current without bound. The share is now bounded at four times the reference current, and the model reads 1.1975 V and a noise error of 0.04% there.

## Logic in transistors in every analog bench
With the trim search register's cell netlist (119 cells, about 1,090 transistors) inside every bench, the analog benches slowed by five to forty times at tt on the extracted core: regulate from 13.7 s to 63.7 s, dc from 7.9 s to 324.6 s, noise from 8.8 s to 22.3 s and loop from 125 s to 728 s (`signoff sim signoff/mahlo.toml BENCH --corner tt --samples 0`, the tree before and after, side by side). The register added 5,500 equations to the 2,100 of the regulator, and the matrix load took eight times as long at each iteration. The loop bench also failed: at an operating point with EN and RDY high nothing resets the flip-flops, so the code register started in no defined state and the divider selected no single tap. ngspice's co-simulation of the RTL (`d_cosim` with Icarus) gave no outputs at an operating point, so it could not serve the AC benches either.

The analog benches now simulate the register through a digital view generated gate for gate from the cell netlist (XSPICE primitives, flip-flops starting in their reset state, outputs at VIN or VSS behind 2 kOhm). The cell netlist runs in the whole-IP transient of the search at tt, and the view is compared with the cell netlist output for output on a bench of its own. With the view, regulate and dc read at tt what they read with the cell netlist, to the last printed digit (1.1972 V and 0.2353%), in 10.5 s and 9.7 s.

## Held clock cut the time step
The first bench surroundings with a CLK pin drove it from a pulse source of zero height when the clock was held. ngspice still breaks the time step at such a pulse's 1 ns edges every microsecond, so the dc bench took 23,551 time points against 1,364 and ran 52 s against 8 s. A held clock now has a 10 s period.

## Miller loop turned by a whole turn with the comparator biased
With the comparator biased in the loop bench, the Miller loop's return ratio at CC rose from 95 to 273 degrees between 1 kHz and 1 MHz where it had fallen from 88 to -85 degrees unbiased, and its signed margin read 414.7 degrees at 1 pF against 54.7 (`signoff sim signoff/mahlo.toml loop --corner tt --at cmp_on=1`). The least margin then came from the main loop and hid the Miller loop. Holding CLK high, so that the StrongARM latch sits in reset rather than at a balanced operating point, did not change it. The cause was a second outer loop: the biased input pair couples TAPREF to VREF through its gate capacitance, and VREF's 10 kOhm source lets the signal reach the amplifier, so the break at FB no longer opened every outer path. The CC runs now hold VREF at AC with 1 F, as they hold FBA, and the Miller loop reads 54.6 degrees biased against 54.7 unbiased at 1 pF and tt, with the same crossover.

## Stepped search: an operating point a step
The first stepped search ran each code and each line and load point from its own operating point, after `reset`. In the sign-off tool's hsa mode every operating point starts from the junction start and needed gmin or source stepping, about 2 s each, 27 s a run at tt. The search is now one transient that stops at the end of each step, where the bench reads the comparator and sets the next code, and resumes. With the clock running through the line and load holds it took 34 s, since every clock edge cuts the time step; the clock now stops after the fifth decision, and a run takes 17.5 s with the same code and figures (`signoff sim signoff/mahlo.toml search --corner tt --samples 0`).

## Whole search with the cell netlist one code off
The first whole search in the circuit with the logic's cell netlist found code 15 at tt where the stepped search and the same transient with the digital view found 16, and DONE rose at 73.0 us against 67.0 us, six clocks late (`signoff sim signoff/mahlo.toml searchrun --corner tt`, and the same deck run alone with the view). With the time step held to 5 ns the cell netlist found 16 with DONE at 67.0 us. The cause is the integration of the cells' fast internal nodes at 20 ns steps: on its own bench the register's set flip-flop for code bit 4 also lost its state under the trapezoidal rule at 10 ns steps and held it with Gear. The whole-search transients with the cell netlist run with Gear and steps of at most 5 ns.

## Comparator offset at ff_hot
The comparator's offset row asks for 1.5 mV at 3 sigma over 30 samples at every corner (`signoff sim signoff/mahlo.toml cmp --corner C --schematic --samples 30`). Three attempts were run:

| attempt | tt | ff_hot | other figures |
|---|---|---|---|
| preamplifier with 130 kOhm loads into a StrongARM latch with an 8 um2 input pair | 1.19 mV | no value (three samples failed a measure); sigma about 0.83 mV by hand | kickback 0.34 mV at ff_hot |
| the latch's input pair at 24 um2 with 6 um2 cross-coupled pairs | not run | -2.8 mV with no mismatch and a failed delay: both latch outputs fell below half VIN before they parted, so set and reset pulsed together | - |
| the latch's input pair at 16 um2, cross-coupled pairs back at 1 um2 | 1.13 mV | 1.80 mV, missed | kickback 0.67 mV at ff_hot |

The cause was the preamplifier's gain, 10.4 at ff_hot against 16.6 at ss_cold, set by gm/ID times the 0.65 V across its loads, so that the latch's own offset came through. A second resistive-load stage of 2.5 uA a side, with 0.4 pF on its outputs to hold them through the latch's reset, raises the gain to 93 at ff_hot and 151 at tt. The offset is now 0.87, 0.87, 0.90 and 0.91 mV at tt, ss_cold, ss_hot and ff_hot, the kickback at INP fell to 18 uV, and the comparator draws 14.6 to 15.9 uA while a search runs.

## Comparator bench with longer time steps
To save CI time the comparator bench's ramp was run with time steps of up to 50 ns and its kickback and delay run with up to 10 ns. At ff_hot without mismatch it read the same figures in 12 s against 21 s, but in the full sign-off run the latch of ss_hot sample 9 landed high at the ramp's start, 3.34 mV from its trip point, and the delay measures then found no edge (`signoff run signoff/mahlo.toml` in `make signoff`). The bench takes its default steps again, 20 ns and 1 ns, with which all 120 runs had passed.

## Main loop at the cold crossings with 200 pF
With 200 pF of PLL decoupling and no load, the main loop had 40.3 degrees at ff, 1.62 V and -20 C with low-sheet passives, and 40.1 degrees at ss at the same point, on the extracted core, while the locked corners read 45.8 degrees or more. No loop run had been made there, since the locked corners pair slow transistors with high passives and fast with low, and take -20 C only at ss. The poles bench on the schematic at every pairing of ss, tt and ff, low and high passives, -20 and 105 C and 1.62 and 1.98 V (`signoff sim` of the poles bench with `--at cpll=200p --schematic`, in a configuration of those 24 corners) showed the cause. The Miller crossover at no load, which is the main loop's second pole, times Cc moved by under 10% with temperature and the passives at one supply, and rose about 28% from 1.62 to 1.98 V with the mirror ratio N. The main loop's crossover, beta gm1 / (2 pi Cc), followed a tail floor from NB, which goes as 1/R, and from IBIAS, and gm/ID of the weak-inversion pair rises as 1/T. The ratio of the two ran from 1.03 (low passives, -20 C, 1.62 V) to 2.1, against about 1.3 for 45 degrees.

The floor is now a Widlar source on NB, whose n U_T ln(K) rises with T, beside 0.4 uA from IBIAS, so gm1 at no load is nearly flat over temperature. Lowering gm1 at no load costs accuracy, since the current errors of the folding sources and the mirror, divided by gm1, set the offset at light load: the first build of this floor read 2.02% at ss_hot and ff_hot (`make signoff`, sample 17). A sensitivity run at ss_hot and no load put 7.3 mV at VOUT at 1 sigma, 3.7 mV from each mirror device, so the degeneration resistors were made 5.73 um wide at twice the length, and the mirror W 34.32 um L 1.07 um at the same W/L, which gives 5.5 mV.

These attempts were run with the loop bench at the crossing corners on the schematic (`signoff sim` with a configuration of the 24 corners above, `--schematic`), as least signed margins in degrees, and with `signoff sim signoff/mahlo.toml` for the other figures at ss_hot (extracted core where it says so).

| attempt | 200 pF, -20 C, 1.62 V, low passives, ff / ss | 1 pF, 105 C, 1.98 V, low passives, ff / ss | other figures |
|---|---|---|---|
| as built before: a long NB unit and 1.25 uA from IBIAS, Cc 2 pF, C_X 3 pF | 41.1 / 40.6 | 49.8 / not run | load step 128.4 mV, PSRR at 1 MHz 18.4 dB |
| Widlar floor over 72 kOhm and 0.38 uA from IBIAS, Cc 2.24 pF, C_X 3.64 pF | 47.9 / 47.5 | 47.7 / not run | accuracy 1.08% over 30 samples at ss_hot and ff_hot |
| Widlar floor over 79 kOhm and 0.55 uA from IBIAS, Cc 2.4 pF, C_X 4.3 pF | 48.6 / 48.2 | 47.4 / 46.9 | |
| the same with C_X 4.6 pF | 47.7 / 47.3 | 48.4 / 48.0 | load step 169.0 mV, PSRR at 1 MHz 15.9 dB |
| Widlar floor over 94 kOhm and 0.42 uA from IBIAS, Cc 2 pF, C_X 3 pF | 48.7 / 48.6 | 49.8 / 49.1 | load step 142.2 mV, PSRR at 1 MHz 17.7 dB; on the extracted core accuracy 2.02% at ss_hot and ff_hot |
| the same with 0.64 uA from IBIAS, extracted core | 45.4 / not run | not run / 47.6 | accuracy 1.79% at ss_hot, 1.86% at ff_hot |
| 94 kOhm floor and 0.42 uA, degeneration resistors at 5.73 um, mirror W 34.32 um L 1.07 um, extracted core | 48.3 / 48.2 | 47.5 (ff_hot) / 46.0 | accuracy 1.09% at ss_hot, 1.05% at ff_hot; load step 149.1 mV, PSRR at 1 MHz 16.8 dB |

The last line is the circuit as built. Raising Cc and C_X together lowers the main loop's crossover without touching gm1, but on the extracted core Cc 15% larger cost 6 degrees of the Miller loop at 1 pF and light load, through the cascode pole, and C_X 25% larger cost 2.6 degrees at 200 pF and slowed the load step (194.6 mV at ss_hot with Cc 2.4 pF and C_X 5.1 pF). More current from IBIAS lifts gm1 when cold more than when hot.

Figures that no row watches moved with the lower gm1 at light load. At tt on the extracted core (`signoff sim signoff/mahlo.toml loadstep --corner tt --at iload=0 --at iload_step=1m`, the same with `iload=1m` and `iload_step=9m`, and `noise --at iload=0,1m`), the load step from 0 to 1 mA with 1 us edges reads 48.5 mV against 41.8 mV at commit 636755d, the step from 1 to 10 mA 53.2 mV against 46.3 mV, and the output noise 119.7 uVrms at no load and 92.5 uVrms at 1 mA against 108.1 and 89.0, the two trees run side by side at commit 3de28b0 and 636755d.

## Amplifier layout: implant bridges across two resistor rows
With the degeneration resistors in two rows, the script's bridges between abutted resistor units' poly-resistor implants were missing, and KLayout's deck found 18 gaps of 0.73 um against rpm.2 (0.84 um) in `signoff run signoff/core.toml`. The script looked for neighbours in a list sorted by x, in which the two rows' units alternate. It now sorts the implants by row and then by x.

## CI time with the crossings and the larger amplifier
The clean-clone `.ci/run` of commit 056af8d with an empty HOME took 36 min 22 s on 8 cores, over the 30 minutes that CI aims at: `signoff run` took 1,948 s for signoff/mahlo.toml (spec 1,540 s, faults 408 s) and 119 s for signoff/crossings.toml. The last landed run, of commit bb96975 on another machine of the same size, took 25 min 26 s with 1,432 s for signoff/mahlo.toml. On this machine the loop and dc benches at tt (`signoff sim signoff/mahlo.toml loop dc --corner tt --samples 0 -j 2`) took 337 s at commit 46d1315 against 294 s at commit 636755d, run side by side, since the extracted amplifier now carries the Widlar resistor and four resistor quarters where it had halves. The faults' time is set by cc_output_side, which reruns the loop bench at four corners one after the other (407 s). How much of the rest comes from the machine was not measured; the old commit's whole CI was not rerun here. The clean-clone `.ci/run` of commit 4c9b7f2, in which the ctrlview bench runs at ngspice's default truncation tolerance, took 35 min 42 s: 1,930 s for signoff/mahlo.toml (spec 1,618 s, faults 312 s) and 114 s for signoff/crossings.toml. It is still over 30 minutes.

## Search register with EN high from power-up
The CAL synchroniser, its edge detector and the search flip-flop reset on EN alone, and the other flip-flops on EN and RDY. With EN tied high from power-up, which the pin table allows, RDY low at power-up reset the others but not these four, so they kept their power-up state. In the power-up bench in Icarus (EN high from t = 0, RDY rising 3 us later, CLK at 1 MHz, TRIM 011, CMP high, `python3 -m mahlo.logic` at commit 5cc5e3d), 12 of their 16 forced states started a search with CAL low and left TRIM's code 28, one state with CAL held high started no search, and unforced every select was unknown after RDY: 15 of 34 cases failed, and both unforced cases on the routed netlist. No bench had powered the logic up with EN already high, since the reset test, the logic bench and the digital view all start from a reset. The four flip-flops now reset while EN or RDY is low (commit ae3da09), which loses a CAL pulse that ends before RDY and drops a search that RDY low interrupts.

## Digital view bench at ff_hot after the register's new netlist
With the cell netlist routed again for the power-up reset, the ctrlview bench found 24 mismatches at ff_hot in the clean-clone `.ci/run` of commit 35bf428 (the cell netlist's search found code 13 and the view 12), while tt, ss_cold and ss_hot read 0. The same deck saved with the count's and code's nets showed the cause: at the CLK breakpoint at 46.5 us the cell netlist's count_0 flip-flop fell from 1.98 V to 0.02 V within 0.4 ns, before its clock leaf had begun to rise, so the register skipped one decision. The run used the configuration's xtrtol of 7, which speeds the analog benches, and the same deck at ngspice's default truncation tolerance for XSPICE circuits (1) read no mismatch. The bench now unsets xtrtol for its transient, and reads 0 mismatches at all four corners (`signoff sim signoff/mahlo.toml ctrlview --corner tt,ss_cold,ss_hot,ff_hot -j 4`, 8 min 39 s against about 6 min for one corner before).
