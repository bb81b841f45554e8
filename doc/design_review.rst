Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. A second reading of the plan gave four more cases (S1 to S4), and the circuit as built, which differs from the plan, was read once more by one reader with only the specification and the as-built plan (F1 onwards). The first cut was then reviewed with its measurements (K1 to K7), the built specification with its extracted core (M1 to M7), the tail that follows the pass current by one more reader (T1 to T7), and the trim search by another (C1 to C12). Each finding has a test or run that covers it, except those named as later work or as not run. The results column says what that run showed on the schematic at the corners named, with the run that made it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - The Miller loop has 50 to 82 dB of gain and three poles below 6 MHz, so it has right-half-plane poles at tt at both load ends.
     - blocks phase_margin
     - Second stage into a PMOS diode that the pass device mirrors; the Miller loop gets its own budget.
     - loop bench, CC probe and a small load kick at every load and corner
     - The kick decays at every load and corner. With the CC probe taken as K1 asks, the least margin on the extracted core is 64.6 degrees at tt and 60.6 at ff_hot with 50 pF (the `make signoff` run at commit aa11d39).
   * - R2
     - A probe at FB alone measures the main loop with the Miller loop closed inside it, and could pass a ringing circuit.
     - risks phase_margin
     - Second probe at CC; the figure is the worst over every crossing of either probe.
     - planted fault cc_output_side, which must fail phase_margin
     - With Cc on the output-side folding node, in schematic and layout alike, pm_min_deg reads -115.8 degrees at ff_hot and below -107 at every corner (the `make signoff` run at commit aa11d39).
   * - R3
     - Above gm_cas / (2 pi Cc) the loop gain flattens and the cascode pair is barely damped.
     - blocks phase_margin
     - Cascode gm of three times beta gm1 or more, a capacitance at X, Cc of 5 to 8 pF.
     - loop bench prints peaking_db; load kick
     - Cascodes at about 28 uA give gm_cas / (2 pi (Cc + C_fm)) near 38 MHz at tt with Cc at 2 pF (poles bench, schematic). The FB loop's closed-loop peaking is 0 dB at every corner with 50 pF and at most 1.5 dB with 200 pF on the extracted core (the `make signoff` run at commit aa11d39).
   * - R4
     - With GATE tied to VSS through the stage-2 NMOS, PSRR at 10 kHz loses 14 to 24 dB.
     - blocks psrr_10k at ss_hot
     - GATE referred to VIN by the diode; f_u of 2 MHz or more at ss_hot.
     - psrr bench at every corner
     - 40.3 dB at ss_hot, 46.4 dB at tt.
   * - R5
     - At no load the pass device carried 65 uA, so the output pole sat on f_u.
     - blocks phase_margin at no load
     - No-load pass current of 150 uA or more at every corner.
     - noload bench at every corner (make noload); iq bench
     - 143.2 uA at tt and 139.2 to 146.7 uA over the corners (`make noload`, schematic), 7 to 11 uA under the plan's 150 uA, since the bleed was cut to 123 uA to pay for the second stage's standing current. The loop at no load holds 46.5 degrees or more on the extracted core.
   * - R6
     - A constant-gm bleed falls to 0.63 of its value at ss_cold.
     - risks phase_margin at ss_cold
     - The bleed is mirrored from IBIAS.
     - noload bench at every corner
     - The pass device carries 139.2 uA or more at no load at every corner with the 123 uA bleed.
   * - R7
     - IBIAS steered into the multiplier raises its running current by 11 to 31%.
     - risks phase_margin and psrr_10k
     - IBIAS only kicks the multiplier; a detector switches the kick off.
     - biasstart bench
     - The bias current settles within 0.2% of its running value in every case at every corner.
   * - R8
     - With IBIAS absent the multiplier rests at zero and GATE floats, so VOUT can rise to VIN.
     - risks start-up
     - RDY holds GATE at VIN until the bias runs.
     - biasstart bench, row vout_without_ibias
     - VOUT stays at 53 mV or less for 99 us with IBIAS absent, at every corner, after an output pull-down was added for ff_hot.
   * - R9
     - The FB node sees 0.4 to 0.7 pF on a 45 to 54 kOhm Thevenin, a pole at 3.4 to 7 MHz.
     - risks phase_margin at ss_hot and ff_hot
     - Divider at 20 uA, Thevenin near 11 kOhm.
     - loop bench at ss_hot and ff_hot
     - Thevenin at FB is 10.6 to 15.2 kOhm with the switch. The FB probe reads 79 degrees or more at tt.
   * - R10
     - Folding nodes 0.2 V below VIN put the folding sources in triode at 1.62 V; X falls too low at ff_hot.
     - risks vout_accuracy and loop gain
     - Folding nodes 0.35 V or more below VIN; an X range over the whole load range.
     - headroom bench at ss_cold 1.62 V, ff_hot 1.98 V and ff_hot 1.62 V (make crossings)
     - The first cut put the output cascode 0.19 V into triode at ss_cold and 10 mA. After the fixes of F3 and F4, main function, accuracy and PSRR hold at every corner.
   * - R11
     - The kit's nfet flicker falls as f^-0.84 to f^-0.89, so a 1/f model integrates high.
     - blocks model_noise_match
     - The model fits the flicker exponent.
     - pytest case with a synthetic f^-0.84 spectrum
     - The integrator matches the closed form within 0.5%. tests/test_fit.py recovers the exponent of a synthetic f^-0.84 spectrum within 0.001 and its integrated noise within 0.2%. On the extracted core the fitted exponent is 0.853 to 0.859, and model_noise_match reads 0.05% at worst (ff_hot) in the signoff run of the last `.ci/run` on a clean clone.
   * - R12
     - With PC referred to VIN the Miller node carries VIN ripple to VOUT.
     - fails psrr_1m
     - PC referred to VSS and RC-filtered.
     - psrr bench, psrr_1m_db
     - 21.7 dB at tt and 17.3 dB at ss_hot on the extracted core, below the 20 dB stretch row at ss_cold and ss_hot (the `make signoff` run at commit aa11d39).
   * - R13
     - The CI estimate left out the extracted repeats.
     - cosmetic
     - Count corrected.
     - CI time printed by each run
     - `make test` took 487 s in the `.ci/run` on a clean clone of commit 73d7fc1, with every row on the extracted core, the model bench, the logic bench, the flow and five planted-fault entries, on 8 cores. Earlier runs took 2,357 s and then 1,022 s, before the decoder's and bleed's transistor count was cut and the dc bench was made a staircase transient (finding M2), as the failure notes record.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - S1
     - The Miller loop crossover rises about 14 times from no load to 10 mA, while the noise-sized mirror puts a pole near 6 MHz inside it, so no capacitance at X serves both load ends.
     - blocks phase_margin
     - Degenerated small mirror (pole far above the crossover), a standing current in the second stage beside the diode, source degeneration in the second stage, N = 12.
     - loop bench, CC probe at every load
     - The Miller crossover now moves from 11 to 30 MHz over load, but the CC probe reads 12 to 31 degrees from 180 over the corners. Still open.
   * - S2
     - The phase-margin row can pass an unstable amplifier, because each probe leaves the other loop closed.
     - risks phase_margin
     - The loop bench applies a small load step at every load and corner and returns a margin of 0 unless the ringing decays.
     - loop bench; planted fault cc_output_side
     - The fault reads 0 at tt through the kick test.
   * - S3
     - VOUT overshoots towards VIN when EN or IBIAS arrives after VIN.
     - risks start-up
     - X is clamped to VSS and GATE held at VIN until a delayed ready.
     - biasstart bench, rows enable_overshoot and late_bias_overshoot
     - 0.57% at most after an EN toggle and 0.17% after late IBIAS, over every corner.
   * - S4
     - A standing current in the mirrored diode is multiplied by N in the pass device.
     - risks quiescent current
     - The standing current is fed beside the diode, so it flows in the second stage but not in the diode; N = 12.
     - noload bench; iq bench
     - 150.1 uA through the pass device at no load at tt, and a 12.5 uA diode current.

Findings on the circuit as built
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - F1
     - At ff_hot and no load the diode has 0.32 V less across it than the pass device has, so the mirror ratio rises from 12 to about 35 and the GATE pole falls to about 17 MHz, on top of the Miller crossover.
     - blocks phase_margin
     - Pass device and diode at L 0.2 um, N = 14, with Cc at 2 pF and C_X at 1.5 pF (K3, K7). An earlier try at L 0.25 um with the old Cc and C_X cut the margin read by the old probe to 14 degrees.
     - loop bench at ff_hot, all loads; poles bench at ff_hot
     - The ratio at ff_hot is 16.8 at no load and the GATE pole 15 MHz (poles bench, schematic). The least margin at ff_hot is 60.6 degrees on the extracted core with 50 pF, and 48.8 with 1 pF, at the Miller loop at light load (the `make signoff` run at commit aa11d39).
   * - F2
     - The pole gm_cas / Cc (about 25 MHz) lies inside the Miller loop and below its crossover at 10 mA, which costs about 50 degrees.
     - risks phase_margin
     - Cc cut to 2 pF, so gm_cas / (Cc + C_fm) rises to about 36 MHz at tt, and the Miller crossover held below it (K3). More cascode current (36 uA) had moved the ff_hot accuracy to 5.5%.
     - loop bench, CC probe with the main loop open at AC
     - 64.6 degrees at tt and 64.2 at ss_hot on the extracted core with 50 pF, with the Miller loop crossing at 16.0 and 12.1 MHz at 10 mA (the `make signoff` run at commit aa11d39).
   * - F3
     - At ss_cold, 1.62 V and 10 mA the pass device mirrors at 7.8 rather than 12, so the second stage carries 1.3 mA and X must rise to 1.1 V or more.
     - risks psrr_10k and line_low_supply
     - Pass device and diode widened together (720 um, 60 um), second stage W 600 um, source resistor 0.15 kOhm.
     - headroom bench at ss_cold (make crossings); dc and psrr benches at ss_cold
     - VOUT at 10 mA is 1.197 V at ss_cold, PSRR at 10 kHz 41.6 dB and the line deviation 0.079%.
   * - F4
     - At ff_hot and no load the mirror resistor's drop leaves the mirror output device at the edge of saturation, and the resulting error current moves VOUT by 12 to 104 mV.
     - risks vout_accuracy
     - Mirror W/L raised to 32, its resistors cut to 8 kOhm, second stage L 0.5 um, standing current 45 uA.
     - dc bench at ff_hot with 30 samples
     - The worst of 30 samples is 1.64% at ff_hot.
   * - F5
     - The degenerated mirror dominates the noise, since its output noise tends to its gate noise divided by R, and only area helps.
     - risks output_noise
     - Mirror devices of 32 um2 each.
     - noise bench at every corner
     - 66.2 uVrms at ss_hot, 58.7 at tt.
   * - F6
     - The plan stated gm1 as 0.12 mS, which 2.5 uA a side cannot give. The figure that fits the 2.2 MHz unity-gain frequency is 55 uS.
     - cosmetic
     - The as-built plan states 55 uS.
     - none needed
     - The loop bench reads the main loop's crossover at 2.0 to 2.3 MHz at tt.
   * - F7
     - Small transmission gates on FB reach hundreds of kOhm at ss_cold and 1.62 V.
     - risks phase_margin and output_noise
     - The gates are an lvt nfet of W 2 um beside an lvt pfet of W 8 um.
     - a block run of the divider at every corner, outside the repository
     - 2.7 kOhm at ss_cold, 0.55 kOhm at ff_hot; Thevenin at FB 10.6 to 15.2 kOhm.

Findings of the review of the first cut
---------------------------------------

Results on the extracted core come from runs in which mahlo_ea and mahlo_bias are simulated from Magic's capacitance extraction (`signoff/mahlo.toml` names their layouts), with 50 pF of PLL decoupling unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - K1
     - The CC probe was taken with the main loop closed, so its return ratio carried the main loop's right-half-plane poles, and its crossings were no margins.
     - blocks phase_margin
     - The loop bench probes the Miller loop at CC with the main loop broken by 1 MH from FBD to FBA and 1 F from FBA to VSS, closed at DC and open at AC. The FB probe keeps the Miller loop closed. The load kick stays.
     - loop bench at every corner and load
     - The first cut read 36.6 degrees at tt with the corrected probe (`signoff sim signoff/mahlo.toml loop --corner tt`, schematic). The circuit as now built reads 64.6 degrees at tt, 64.0 at ss_cold, 64.2 at ss_hot and 60.6 at ff_hot on the extracted core with 50 pF, and the kick decays at every load and corner (the `make signoff` run at commit aa11d39).
   * - K2
     - The margin was folded into 0 to 180 degrees, so a loop 50 degrees past -180 read as 50 degrees of margin.
     - blocks phase_margin (false pass)
     - The fold is removed. The margin is 180 plus the phase unwrapped from the low-frequency branch, and every crossing of either probe counts with its sign.
     - pytest cases test_three_pole_loop_past_180_reads_negative, test_margin_just_past_180_is_not_folded_to_positive and test_inner_loop_returns_rising_and_falling_crossing_with_signs; planted fault cc_output_side
     - The cases pass. The planted fault, applied to schematic and layout, reads -115.8 degrees at ff_hot (the `make signoff` run at commit aa11d39).
   * - K3
     - The Miller loop's crossover lay on the cascode buffer's input pole at tt and on the GATE pole at ff_hot, 37 and 25 degrees.
     - blocks phase_margin
     - The budget is written as equations with a pole table from the operating point (poles bench). Cc is 2 pF, C_X 1.5 pF, the mirror W 28 um L 0.875 um, the standing current 60 uA, and the ratio holds (K7).
     - poles bench at every corner (`make poles`); loop bench at every corner
     - With C_X now at 3 pF the Miller loop crosses at 4.9 MHz at no load and 16.0 MHz at 10 mA at tt, below f_cas (34 to 38 MHz) and f_mir (59 to 60 MHz, poles bench, schematic). The least margin is 60.6 to 64.6 degrees on the extracted core with 50 pF (the `make signoff` run at commit aa11d39).
   * - K4
     - Stability was shown only with the bench's 50 pF of PLL decoupling. With 1 pF the Miller loop fell to 7.2 degrees at ff_hot.
     - risks phase_margin with a real PLL
     - The datasheet states a supported range of 30 to 70 pF, and the own row phase_margin_pll_range runs the loop bench at both ends at every corner.
     - loop bench with cpll at 30 and 70 pF at every corner
     - 45.5 degrees or more on the schematic, but 41.7 degrees at ff_hot and 41.8 at tt with 30 pF, and 42.8 at ff_hot with 70 pF, on the extracted core. The range is now 1 to 200 pF (finding M1).
   * - K5
     - One dc point converged only through ngspice's transient fallback.
     - risks vout_accuracy
     - The 30 points are held in one staircase transient that starts unpowered (finding M2). The bench's post fails on any transient fallback and on a hold that has not settled.
     - dc bench at every corner with 30 samples; pytest cases in test_post.py
     - No run falls back and no point steps gmin (dc_transient_points = 0 in every run of the signoff run at commit aa11d39).
   * - K6
     - Layout moves the figures with least margin: shared VIN and VSS returns, Cc's bottom plate on fm, GATE wiring, a thin PSRR margin.
     - risks vout_accuracy, phase_margin, psrr_10k
     - The layout holds a VIN star for xrfm, xrfo and xrbp, the mirror resistors' VSS apart from xr5, Cc's bottom plate on CC, dm at 52 fF and PC clear of fm, dm and X. PSRR and Iq were held with margin on the schematic first.
     - a loop run with 0.14 pF at fm, 0.15 pF at GATE and 30 fF at dm before drawing; every row on the extracted core
     - The pre-layout run read 46.2 degrees at tt and 46.5 at ff_hot. Every binding row holds on the extracted core, with PSRR at 10 kHz 56.9 dB at ss_hot (the `make signoff` run at commit aa11d39).
   * - K7
     - The pass device mirrored its diode at 6.3 to 32, so the second stage carried 1.2 mA at 10 mA and the output cascode had 20 mV of headroom at ss_hot.
     - blocks the PSRR margin; with K3, phase_margin at ff_hot
     - Pass device and diode at L 0.2 um (W 1200 and 85 um, N = 14).
     - poles bench at every corner, which prints the pass-to-diode ratio at 0, 1 and 10 mA; psrr bench at ss_hot
     - The ratio stays within 9.9 to 16.8 over every corner and load, and xmco keeps 102 mV above Vdsat at ss_hot and 10 mA (poles bench at every corner, schematic). PSRR at 10 kHz is 56.9 dB at ss_hot on the extracted core (the `make signoff` run at commit aa11d39).

Findings of the review of the drawn core and the model
------------------------------------------------------

The built specification was reviewed with its extracted core, its failure notes and one clean-clone CI run. Findings M1 and M2 concern this step. M3 to M7 concern the trim search and the protection that come later, and each will be covered by the part that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - M1
     - Both loops held 45 degrees only from about 45 to 55 pF of PLL decoupling. With 1 pF the Miller loop read 35.5 degrees at tt and 34.0 at ff_hot at 10 mA, and with 200 pF the main loop read 41.6 and 30.0 degrees at no load, on the extracted core.
     - risks phase_margin in every real PLL domain
     - The first-stage tail follows the pass current over a floor that rises with absolute temperature, C_X is 3 pF, the folding sources are four times larger, the mirror's degeneration is 6.2 kOhm and a resistor shifts the mirror diode's drain down. The two ends are written as equations in the as-built architecture, section "PLL decoupling from 1 to 200 pF".
     - the own row phase_margin_pll_range, loop bench with 1 and 200 pF at every corner on the extracted core; `make decap` at tt and ff_hot from 1 to 500 pF
     - 53.4, 54.9, 54.0 and 47.5 degrees with 1 pF and 55.9, 56.7, 59.9 and 53.5 degrees with 200 pF at tt, ss_cold, ss_hot and ff_hot, and 59.7 degrees or more with 50 pF (the run named in the datasheet). With 500 pF the main loop reads 41.8 degrees at tt (`make decap` at commit 46d1315). The attempts are in the failure notes.
   * - M2
     - Every point of the dc bench's sweep went through gmin stepping on the extracted core, 195 to 354 s a sample in CI.
     - risks every landing
     - In ngspice's hsa mode, which the sign-off tool sets, a dc analysis solves each point from the junction start. The 30 points are now held one after the other in one transient, which starts unpowered and ramps VIN as at start-up. CI prints each configuration's run time beside make test's.
     - dc bench at tt before and after; `.ci/run`
     - 45.4 s before and 7.7 s after at tt (`signoff sim signoff/mahlo.toml dc --corner tt --samples 0 -j 1`, failure notes). `signoff run signoff/mahlo.toml` with 120 dc runs took 440 s in the `make signoff` run at commit aa11d39, and in a `.ci/run` on a clean clone of commit 73d7fc1 with an empty HOME `make test` took 487 s and the whole run 8 min 9 s on 8 cores. With the trim search, its comparator and the digital view, the `.ci/run` named in the datasheet took 25 min 26 s.

Findings of the review of the tail that follows the pass current
----------------------------------------------------------------

The change of architecture for M1 was read after its first build by one reviewer who had only the specification and the plan, with a description of the change and its first figures, and who worked by hand estimate. The reviewer's brief left out the project's working rules and house style by mistake. The review came after the first build, not before it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - T1
     - The floor comes through NBL, which 1 uA charges, and while GATE is held at VIN the sense share is zero, so the tail may be near zero when GATE is released after a late IBIAS or an EN toggle.
     - risks startup rows
     - None needed so far. RDY waits for IBIAS, and the amplifier waits about 5 us more before it releases GATE.
     - rows enable_overshoot, late_bias_overshoot and vout_without_ibias at every corner on the extracted core
     - 0.39% and 0.43% at worst (ss_cold) against 5%, and 73 uV with IBIAS absent (ff_hot), in the signoff run at commit aa11d39.
   * - T2
     - With a small tail, the folding sources' and the mirror's current errors over gm1 set a larger random offset at no load, and the worst of 30 samples may understate the spread.
     - risks vout_accuracy
     - Folding sources of 240 um2, and a floor partly from NB, which is larger at ff_hot, where the offset is largest.
     - dc bench with 30 samples at every corner; dc bench at ff_hot with 200 samples
     - 1.351% at worst over 30 samples (ff_hot) in the signoff run at commit aa11d39. With 200 samples at ff_hot the worst was 1.593% and the second 1.428%, and no sample passed 2% (`signoff sim signoff/mahlo.toml dc --corner ff_hot --samples 200`, extracted core).
   * - T3
     - The floor's IBIAS part gives gm1 as 1/T, so slow transistors at -20 C with low MIM capacitance could lower the 200 pF margin by about 4 degrees.
     - risks phase_margin_pll_range
     - The floor is partly from NB, which runs low at ss_cold.
     - loop bench at such a corner
     - Not run. The configuration's corners are the specification's four, and a corner of slow transistors with low capacitors is not among them.
   * - T4
     - During the start-up ramp at 10 mA the pass device is in triode, and the saturated sense copy may carry far more than its share, which may starve the folding nodes.
     - risks startup_overshoot
     - None needed so far.
     - startup bench at no load and 10 mA at every corner
     - 0.72% overshoot at worst (ff_hot) against 5%, and 0.0017% settling error, in the signoff run at commit aa11d39.
   * - T5
     - The sense ratio and the tail mirror spread with mismatch and Vds, so the tail at 10 mA may be 30 to 40% high.
     - risks the main loop at 10 mA with 200 pF
     - None needed. The least margin with 200 pF is at no load.
     - loop bench with the tail share 43% higher, at ss_cold and tt with 200 pF
     - 49.7 and 51.2 degrees against 50.3 and 51.8 with the nominal share, on a copy in which the extracted amplifier of the first drawing with this change written into it stands in for the schematic.
   * - T6
     - The level shift could put the mirror diode near triode, where dm's impedance rises and the mirror pole falls.
     - note
     - The shift is 10.4 kOhm. 12.8 kOhm and more collapsed VOUT at ff_hot (failure notes).
     - headroom bench at ff_hot and ss_cold at 10 mA, schematic
     - The diode xmmd keeps 0.18 V above Vdsat at ff_hot and 0.45 V at ss_cold (`signoff sim signoff/mahlo.toml headroom --schematic`).
   * - T7
     - The first stage's noise over gm1 rises at light load, where the tail is small, while the noise row is taken at 10 mA.
     - note for the datasheet
     - The datasheet gives the noise against load.
     - noise bench at 0, 100 uA, 1, 3 and 10 mA at tt and ss_hot
     - 122.4, 119.4, 100.5, 78.5 and 51.9 uVrms at ss_hot, and 108.0, 105.3, 88.9, 70.1 and 46.9 at tt (`signoff sim signoff/mahlo.toml noise --at iload=...`, extracted core). With the tail of 5 uA from NB the noise was 69.9 uVrms at ss_hot at every load.

Findings of the review of the trim search
-----------------------------------------

The trim search (divider with a fixed tap, comparator and register) was read before its benches ran by one reviewer who had only the specification and the plan, and who worked by hand estimate (C1 to C12). Findings M3 to M5 come from the review of the built specification above. Runs named ``signoff sim`` were made on the extracted core at the commit that brought the search, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - M3
     - The comparator's input devices put 0.4 to 1.2 pF on tap 0, within about 1 kOhm of FB, and the FB pole falls to 9 to 20 MHz, costing the main loop 15 to 30 degrees at ff_hot and no load (estimate).
     - blocks phase_margin
     - The comparator reads TAPREF and VREF each through 130 kOhm of res_high_po. The loop bench holds VREF at AC in the Miller loop runs, since a biased comparator couples TAPREF to VREF through its input pair and VREF's 10 kOhm source, a second outer loop that the break at FB does not open (failure notes).
     - rows phase_margin_pll_range and phase_margin_comparator_on, loop bench with the comparator unbiased and biased at 1, 50 and 200 pF, every corner
     - With the comparator unbiased the least margin is 53.5 degrees with 200 pF (ff_hot) and 47.5 with 1 pF (ff_hot), and 59.7 or more with 50 pF. Biased, it is 54.1 degrees with 200 pF (ff_hot) and 47.5 with 1 pF (ff_hot). From the run named in the datasheet.
   * - M4
     - The after-trim budget left out load regulation, 4.6 mV at tt and 7.6 mV at ff_hot over 0 to 10 mA (model), so a trim at one load end leaves 0.78 to 1.3%.
     - the after-trim row would fail as planned
     - 2.5 mV steps, and the error over line and load after the search printed beside the row at the search's load.
     - rows after_trim_accuracy and after_trim_line_load_accuracy, stepped search, 30 samples at every corner
     - 0.272% at worst at the search's load (ss_hot) against 0.7%, and 0.749% over line and load (ss_hot), where the same samples read up to 1.094% before trim (ss_hot), in the run named in the datasheet.
   * - M5
     - With CAL raised together with EN every decision reads low while GATE is held, and a load step during a decision can put the code four steps off.
     - breaks accuracy after a search started at power-up
     - The search starts 32 clocks after RDY, waits a clock after each code change and decides each bit by a majority of three.
     - searchrun bench: CAL with EN, and CAL during a 0.1 to 10 mA load step with a 1 us edge; logic bench cases
     - At tt the search with CAL raised together with EN, and the search during the load step, each found the quiet search's code (0 steps off), the first taking 57 us from CAL to DONE against 22 us. The register's cases pass in the logic bench. From the run named in the datasheet.
   * - C1
     - The fine and coarse pfet switches put 7.6 kOhm at tt and 12.3 kOhm at ss_cold in series with FB, which lowers the FB pole and may cost margin at the ends of the code range.
     - risks phase_margin_pll_range
     - None so far.
     - loop bench at ss_cold with TRIM 100 (code 0), schematic switches
     - 45.7 degrees with 200 pF and 56.7 with 1 pF at code 0, against 45.8 and 57.5 at code 16 (`signoff sim signoff/mahlo.toml loop --corner ss_cold --at trim2=1`, and without). The least margin with 200 pF at ss_cold was 50.0 degrees before the search's divider and comparator came in; which of the two cost the 4 degrees has not been isolated.
   * - C2
     - During the start-up ramp a low code selects a tap through the same pfet tree, whose gates sit at VSS while VIN is still low, so the switches may be weak when FB first matters.
     - risks startup_overshoot
     - None so far.
     - startup bench at ss_cold with TRIM 100
     - 2.03% overshoot at code 0 against 2.29% at code 16, the worst of the bench's two loads (`signoff sim signoff/mahlo.toml startup --corner ss_cold --at trim2=1`, and without). The worst start-up overshoot in the run that closed the decoupling range, before the new divider and comparator, was 0.72% (ff_hot). Which of the two raised it has not been isolated; it stays within the 5% limit.
   * - C3
     - An offset of 1.5 mV at 3 sigma needs about 220 um2 of input pair, whose gate capacitance with 100 to 200 kOhm of input resistance slows the comparator's input.
     - risks cmp_offset
     - Input pair of 300 um2, input resistors of 130 kOhm (pole near 0.7 MHz, settled 1.5 us after a code change), preamplifier before the latch.
     - row cmp_offset, 30 samples at every corner; cmp bench
     - 0.87 to 0.91 mV at 3 sigma over 30 samples at every corner (ff_hot the largest), kickback 18 uV at most, in the run named in the datasheet. The first design missed at ff_hot (1.80 mV); the attempts are in the failure notes.
   * - C4
     - CAL raised before RDY, held high, pulsed for one clock or raised again after DONE could start no search or several.
     - risks the search
     - The CAL synchroniser resets low while EN or RDY is low, so a CAL held high while RDY rises is an edge. A held CAL starts one search, and a new edge after DONE starts another.
     - logic bench cases in Icarus
     - 0 failures in 32,796 cases, among them CAL with EN, CAL with EN and RDY together, CAL raised before RDY and held high, a CAL pulse that ends before RDY, a one-clock CAL and a second CAL after DONE (``signoff sim signoff/mahlo.toml logic`` at commit ae3da09).
   * - C5
     - EN and RDY release the flip-flops' resets asynchronously to CLK.
     - note
     - Every flip-flop whose D differs from its reset value at the release is a synchroniser stage (CAL and RDY, two stages each). The code and DONE flip-flops hold their reset values until a synchronised start.
     - design reading of rtl/mahlo_ctrl.sv
     - Not simulated for metastability.
   * - C6
     - The comparator and a running CLK could raise the quiescent current after a search.
     - risks quiescent_current
     - The comparator is biased only while a search runs, and the logic's current is leakage between edges.
     - row iq_after_search (CLK still running, cell netlist), the iq bench with CAL and CLK low
     - 290.01 uA at no load after DONE with CLK running, and 16.3 uA more during a search, at tt with the cell netlist; 289.78 uA with CAL and CLK low in the iq bench (run named in the datasheet).
   * - C7
     - The register samples CMP at CLK's rising edge, half a period after the comparator's decision, and a short low phase could leave it unsettled.
     - risks the search at other duty cycles
     - The comparator decides within a few ns and holds its decision through the high phase in a NOR latch. The SDC times CMP from CLK's falling edge with 150 ns of input delay.
     - row cmp_delay; flow slack rows
     - The comparator decides within 1.26 ns at worst (ss_hot), against 500 ns for the low half of a 1 MHz clock, and a flip-flop on its output sampled right in all 120 runs of the comparator bench. The flow's slack is 0.73 ns at the slow corner and 0.23 ns at the fast one.
   * - C8
     - Turning the comparator's tail on kicks TAPREF and VREF.
     - risks the first decision
     - The first comparison after each code change is discarded, and the search starts 3 clocks after the CAL edge.
     - whole search in the circuit at tt
     - Turning the comparator on moves VOUT by 1.9 mV for under a microsecond, and VOUT is back within 0.1 mV before the first decision (quiet search at tt, the run named in the datasheet).
   * - C9
     - The found code cannot be read out.
     - note
     - Later work.
     - none
     - Not built.
   * - C10
     - The search ends 0 to one step below the trip point, a one-sided error of up to 2.5 mV.
     - note for the budget
     - The budget in the as-built architecture, section "Budget after trim", counts a whole step.
     - row after_trim_accuracy
     - As M4.
   * - C11
     - The user needs the sequence and timing of a search.
     - note for the datasheet
     - The datasheet gives the pins, the sequence and a timing figure.
     - the MAHLO datasheet, section "Trim search"
     - Written.
   * - C12
     - More cases: the whole search at other corners and at 100 kHz, stuck comparator, a gate-level logic bench, and the comparator's inputs swapped.
     - note
     - Stuck-high and stuck-low comparator cases are in the logic bench. The digital view is held to the cell netlist by the bench ctrlview at every corner. The swapped comparator inputs are a planted fault.
     - logic bench; row ctrl_view_mismatches; fault cmp_inputs_swapped
     - The digital view differs from the cell netlist in no output at any corner, and the planted comparator fault sends the search to code 0 (3.41 to 3.46% error at every corner, run named in the datasheet). The flow runs the logic bench on its routed netlist too, and prints its failures, which no row gates. The whole search at other corners and at 100 kHz was not run.

Findings from later runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - X1
     - 200 pF, no load, -20 C, low passives: main loop 40.1 degrees.
     - blocks phase_margin
     - Tail floor flat in gm1 over temperature.
     - row phase_margin_crossings
     - 48.2 degrees; 46.0 at worst over the crossings (run named in the datasheet).
   * - X2
     - EN high from power-up: CAL and search flip-flops, reset by EN alone, started unasked searches.
     - risks the search
     - They reset while EN or RDY is low.
     - rows logic_powerup, flow_netlist_powerup
     - 0 of 34 RTL and 2 netlist cases failed (commit ae3da09).

Planted faults
--------------

Each planted fault is a patch in tests/faults that a ``[[fault]]`` entry applies to a copy of the project, and each must fail the row named. The results are from the run named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 25 25 20 30

   * - slip
     - patch and configuration
     - row that must fail
     - result
   * - Miller capacitor on the output-side folding node, schematic and layout
     - cc_output_side.patch, signoff/mahlo.toml
     - phase_margin
     - -115.6 degrees at ff_hot, all four corners below 45
   * - first-stage mirror xmmd and xmmo at L 0.15 um, schematic and layout
     - mirror_length.patch, signoff/mahlo.toml (two entries)
     - output_noise, and model_flicker_corner from the model bench
     - 112.3 uVrms at ff_hot, where the noise limit is passed, and 63.1 uVrms or more at the other corners; the fitted flicker corner moves to 2.31 times the corner that reaches the noise limit at ff_hot, against 0.17 to 0.32 without the fault
   * - via to the Miller capacitor's top plate left out of the layout
     - cc_via.patch, signoff/core.toml
     - lvs of mahlo_ea
     - LVS fails on mahlo_ea
   * - TRIM0 and TRIM1 swapped where the static trim is merged into the register's code
     - trim_swap.patch, signoff/mahlo.toml
     - logic_bench
     - 16 failures in the Icarus bench
   * - the register deciding its bits from the least significant up
     - sar_bit_order.patch, signoff/mahlo.toml
     - logic_bench
     - 32,779 failures in the Icarus bench
   * - the comparator's inputs swapped at the top level
     - cmp_inputs_swapped.patch, signoff/mahlo.toml
     - after_trim_accuracy
     - the search ends at code 0 at every corner and the nominal after-trim row reads 3.41 to 3.46% against 0.7%. The fault reruns the nominal row, one run a corner, since signoff reruns a fault's row one run at a time and the 120 mismatch runs of after_trim_accuracy took 22 minutes that way.
