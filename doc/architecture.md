# MAHLO architecture as built

MAHLO regulates a 1.62 to 1.98 V rail down to 1.20 V at 0 to 10 mA with no off-chip capacitor. An NMOS-input folded-cascode first stage compares the divided output (FB) with the 0.9 V reference and drives X. An NMOS common-source second stage pulls current out of a diode-connected PMOS, which the pass device mirrors at a ratio N. A MIM capacitor Cc carries VOUT into the mirror-side folding node of the first stage (cascode Miller compensation), so no feed-forward zero appears and the Miller loop splits the X pole from the output pole.

This page follows the plan in the MAHLO architecture document and states where the circuit differs from it.

## Blocks

| block | ports | content |
|---|---|---|
| mahlo_bias | VIN VSS IBIAS EN ENB NB PB NC PC NBL RDY | constant-gm beta multiplier (res_high_po), start-up kick from IBIAS switched off by a detector, RDY flag, IBIAS diode for the bleed (NBL), EN clamps |
| mahlo_ea | VIN VSS INP INN CC GATE NB PB NC PC RDY EN ENB | folded cascode, second stage, diode, Cc, C_X, GATE and X hold switches |
| mahlo_pass | VIN GATE VOUT | pfet_01v8, W 1200 um, L 0.2 um |
| mahlo_fb | VIN VSS VOUT FB SEL0..7 SELB0..7 | res_high_po string, 20 uA, eight taps with transmission gates |
| mahlo_cout | VIN VSS VOUT NBL EN | 100 pF cap_mim_m3_1 and a 123 uA bleed mirrored from IBIAS, switched by EN |
| mahlo_ctrl | VIN VSS EN TRIM0..2 ENB SEL0..7 SELB0..7 | trim decoder and enable buffer in sky130_fd_sc_hd cells powered from VIN |

## Differences from the plan

1. First-stage loads are resistor-degenerated instead of large low-gm/ID devices. The PMOS folding sources (30 uA each) carry 5.2 kOhm of res_high_po to VIN and the NMOS mirror (27 uA a side) 8.2 kOhm to VSS, all 2.85 um wide, one of the kit's characterised widths, for matching. Degeneration cuts the devices' flicker by (1 + gm R) squared, so the mirror can be small (24.5 um2 a device, W 28 um, L 0.875 um) and its pole, near 50 MHz at tt, sits above the Miller loop crossover. A smaller mirror raises that pole further but its flicker then sets the noise (77 uVrms at ss_hot with 18 um2). The wide mirror keeps its diode low enough at ff_hot for the mirror-side cascode to stay saturated. The folding-source gates come from a local degenerated PMOS diode fed by one NB unit.
2. The PMOS cascode gate PC is a low voltage (0.05 to 0.15 V) above VSS, because pfet_01v8 needs a Vsg of 0.85 to 1.11 V across the corners. The folding nodes then sit 0.35 V or more below VIN at 1.62 V.
3. The tail carries 5 uA (one NB unit), so gm1 is about 56 uS, and Cc is 2 pF. The main loop crosses 0 dB at 3.0 to 3.5 MHz at tt and at 4.4 to 5.1 MHz at ff_hot.
4. The cascodes carry 26 uA each at a gm of about 0.41 mS, so that the pole gm_cas / (Cc + C_fm) lies near 36 MHz at tt and 26 MHz at the slow corners.
5. The pass device is 1200 um wide and the diode 85 um (N = 14), both at L 0.2 um. At L 0.15 um the drain-induced barrier lowering made the ratio follow the difference between the pass device's Vds (VIN - VOUT) and the diode's (its Vsg), from 6.3 at ss_cold to 32 at ff_hot. At L 0.2 um it stays within 10 to 17 at every corner and load. At no load the diode carries the bleed and divider current over the ratio, about 11 uA, which sets the GATE pole near f_T(pass) / N (15 MHz at ff_hot, the lowest).
6. A PMOS current source (60 uA, twelve PB units) feeds the GATE node beside the diode. Its current flows through the second-stage device but not through the diode, so it raises the second stage's gm at no load without adding pass current. The pass device turns off only when the second stage carries less than this current, so the second stage (W 600 um, L 0.5 um) is long enough to stay below it with X at its floor at ff_hot. Its source carries 0.19 kOhm, which flattens its gm over load. The standing current lifts its gm at light load, which narrows the spread of the Miller loop crossover over load from about 4 to 3.5.
7. X carries a 1.5 pF MIM capacitor to VSS beside the second-stage gate, which sets the Miller loop crossover together with the second stage's gate.
8. While RDY is low or EN is low, GATE is held at VIN and X is held at VSS. RDY is delayed by about 5 us inside the amplifier before the hold is released, so that the folding nodes settle first and the second stage starts from off.
9. The top level brings the two loop break points out in a wiring-only subcircuit (mahlo_open, with the divider tap, the amplifier input and the Miller capacitor's top plate as ports). The regulator itself (mahlo) ties them together.
10. Cc's top plate (c0) is on fm and its bottom plate (c1) on CC, which the top level ties to VOUT, so the bottom plate's parasitic loads VOUT and not the folding node.
11. The bleed is 123 uA (123 copies of the IBIAS diode), so that the quiescent current stays under 290 uA at tt with the larger standing current.

## Budgets as built

Figures are from the schematic, at tt unless a corner is named. The margins and crossovers come from `signoff sim signoff/mahlo.toml loop` at each corner.

| quantity | value |
|---|---|
| quiescent current, no load | 289.4 uA (signoff sim iq at tt on the schematic): bias about 14, first stage 65, second stage 71, bleed 123, divider 20 uA |
| divider | 60 kOhm, Thevenin at FB about 12 kOhm |
| main loop crossover | 3.0 to 3.5 MHz over load |
| Miller loop crossover | 7.0 MHz at no load to 25 MHz at 10 mA |
| phase margin, least of both loops | 49.4 degrees at tt, 50.4 at ss_cold, 50.4 at ss_hot, 49.1 at ff_hot |
| PLL decoupling supported | 30 to 70 pF behind the 2 Ohm grid |

## Miller loop budget

The Miller loop runs from VOUT through Cc into fm, through the mirror-side cascode xmcm and the degenerated mirror to X, and through the second stage xm5, the diode xmd and the pass device back to VOUT. Above a few hundred kilohertz its return ratio falls as f_M / f, with the crossover

    f_M = Cc gm5 (gm_p / gm_d) / (2 pi C_X Cout)

where gm5 = gm / (1 + (gm + gmb) R5) is the second stage's transconductance with its source resistor, gm_p / gm_d is the AC ratio of pass device to diode, C_X is the capacitance at X (xcx, the gate of xm5, its Cgd times the gain from X to GATE, and the drains of xmco and xmmo) and Cout is the output capacitor plus the PLL decoupling. Three poles lie inside the loop:

    f_cas  = gm_cas / (2 pi (Cc + C_fm))       cascode buffer's input, gm_cas = gm + gmb of xmcm
    f_mir  = gm_mir / (2 pi C_dm)              mirror, gm_mir = gm / (1 + (gm + gmb) Rm) of xmmd
    f_gate = (gm_d + g_ds) / (2 pi C_gate)     GATE, with the gates of xmp and xmd and the drains at GATE

f_M must stay well below all three, and well above the main loop's crossover (near gm1 / (2 pi Cc)), because f_M is also the main loop's second pole. gm5 rises about three times from no load to 10 mA, so f_M does too. The cascode and mirror poles bound it at 10 mA, and the GATE pole and the main loop bound it at no load, where the GATE pole is lowest at ff_hot. f_M falls as 1/Cout, so the PLL decoupling moves it at every load.

`mahlo/poles.py` prints these terms from the operating point at loads of 0, 100 uA, 1 mA and 10 mA (`signoff sim signoff/mahlo.toml poles --corner tt --schematic`). The table compares them with the loop bench's crossings. The estimate of f_M reads 10 to 25% above the measured crossing, since the three poles already lower the gain there.

| corner | load | f_M estimate | Miller loop crossing | main loop crossing | f_cas | f_mir | f_gate |
|---|---|---|---|---|---|---|---|
| tt | 0 | 8.2 | 7.0 | 3.5 | 36 | 49 | 20 |
| tt | 100 uA | 9.8 | 8.6 | 3.4 | 36 | 49 | 35 |
| tt | 10 mA | 27.7 | 25.1 | 3.1 | 36 | 49 | 550 |
| ss_cold | 0 | 6.5 | 5.7 | 2.5 | 27 | 42 | 28 |
| ss_cold | 100 uA | 7.8 | 7.0 | 2.4 | 27 | 42 | 47 |
| ss_cold | 10 mA | 23.2 | 19.8 | 2.1 | 26 | 42 | 610 |
| ss_hot | 0 | 6.7 | 5.6 | 2.5 | 26 | 41 | 17 |
| ss_hot | 100 uA | 8.0 | 6.7 | 2.4 | 26 | 41 | 29 |
| ss_hot | 10 mA | 22.8 | 18.9 | 2.1 | 26 | 42 | 480 |
| ff_hot | 0 | 9.9 | 7.8 | 5.1 | 51 | 55 | 15 |
| ff_hot | 100 uA | 12.1 | 9.9 | 5.0 | 51 | 55 | 24 |
| ff_hot | 10 mA | 32.4 | 29.4 | 4.4 | 51 | 56 | 480 |

All frequencies are in MHz, from the schematic with the bench's 50 pF of PLL decoupling. The estimates come from the poles bench and the crossings from the loop bench at the same corner. The least margins are the Miller loop at 10 mA (49.4 degrees at tt, 49.8 at ff_hot) and the main loop at no load at ff_hot (49.1 degrees), where f_M is only 1.5 times the main loop's crossover.

The poles bench also prints the pass-to-diode current ratio:

| corner | 0 | 1 mA | 10 mA | first cut, 0 / 1 mA / 10 mA |
|---|---|---|---|---|
| tt | 12.8 | 12.0 | 12.0 | 11.1 / 9.1 / 9.0 |
| ss_cold | 10.0 | 9.9 | 10.8 | 6.3 / 6.3 / 7.8 |
| ss_hot | 12.7 | 11.9 | 11.7 | 10.7 / 9.3 / 9.0 |
| ff_hot | 16.7 | 14.9 | 13.5 | 32.0 / 21.4 / 12.3 |

The first cut had N = 12 at L 0.15 um. With the ratio held, the second stage carries less current at 10 mA, and the output cascode xmco keeps 103 mV above Vdsat at ss_hot and 10 mA (20 mV in the first cut).

## PLL decoupling and layout parasitics

The loop holds 45 degrees with 30 to 70 pF of PLL decoupling behind the 2 Ohm grid, which the row phase_margin_pll_range checks at every corner. The least margins at the ends were 45.7 (tt), 46.9 (ss_cold), 46.9 (ss_hot) and 45.5 degrees (ff_hot) at 30 pF, all at the Miller loop and 10 mA, and 52.6, 53.6, 53.6 and 45.5 degrees at 70 pF, where ff_hot is limited by the main loop at no load (`signoff sim signoff/mahlo.toml loop --corner C --at cpll=30p`, on the schematic). With 10 pF the Miller loop fell to 38.4 degrees at tt, and with 80 pF the main loop fell to 43.9 degrees at ff_hot, so you must keep the PLL domain's decoupling within this range.

With 0.14 pF added at fm, 0.15 pF at GATE and 30 fF at dm, as the layout was expected to add, the least margin was 46.2 degrees at tt and 46.5 at ff_hot (loop bench on a copy of the schematic with these capacitors, 50 pF of PLL decoupling). On the extracted core the loop bench (`signoff run signoff/mahlo.toml` in `.ci/run` on a clean clone) reads 45.6 degrees at tt, 46.7 at ss_cold, 47.0 at ss_hot and 46.2 at ff_hot with 50 pF, but only 41.7 to 43.2 degrees with 30 pF and 42.8 degrees at ff_hot with 70 pF. The range row therefore stays open on the extracted core, and the attempts to widen it are in the failure notes.

## Drawn core

The amplifier and the bias block are drawn by `layout/core.py` (`make layout`), which writes build/gds/mahlo_ea.gds and build/gds/mahlo_bias.gds. Every device comes from the kit's own Magic generators, run in batch, and the script places them in rows with guard rings and wires them on fixed tracks: one met2 track for each net in the channel above a row, and one met3 spine for each net over the rows. No general router is used.

| block | size | area | devices |
|---|---|---|---|
| mahlo_ea | 132.6 x 176.2 um | 23,368 um2 | 36 after LVS merges fingers and drops dummies |
| mahlo_bias | 103.1 x 151.3 um | 15,600 um2 | every device of the schematic |

Areas are from the lvs check of `signoff run signoff/core.toml`. The amplifier holds these arrangements:

- The input pair xm1/xm2 is drawn in common centroid (dummy, A, B, B, A, dummy) inside shared guard rings.
- The folding sources and the mirror are interdigitated with dummies at each end, at even finger counts, and the matched resistor pairs are interleaved with dummies.
- xrfm, xrfo and xrbp take VIN from a star of their own, which carries no second-stage or pass current, and the mirror resistors return to VSS apart from xr5.
- Cc's top plate is on fm and its bottom plate on CC, with nothing at VIN under it.
- The folding and cascode row sits directly above the mirror row, which keeps the mirror node dm at 52 fF.

In the bias block the multiplier's PMOS mirror is interdigitated (A B A B B A B A) with dummies, and xcore_n1 sits between the four units of xcore_n2. The 3 MOhm PC filter resistor is folded into 101 legs, and the 8 pF MOS capacitor sits in an n-well of its own at VSS.

Magic's capacitance extraction (`signoff extract signoff/core.toml mahlo_ea`, summing every capacitor on a net) puts 140 fF on fm (88 fF of it between Cc's plates, beside the device), 52 fF on dm, 262 fF on GATE, 199 fF on X and 134 fF on CC. PC couples 2.2 fF to each of fm, dm, fo and X, all inside the cascode devices. In `signoff/mahlo.toml` both blocks are simulated from this extraction, and the top level carries estimated wire loads only on the nets that leave the two drawn blocks.

## Corners, benches and rows

The corners and rows are those of the plan: tt, ss_cold, ss_hot and ff_hot, with the benches regulate, dc, noise, loop, psrr, iq, startup, biasstart and loadstep. The loop bench opens the main loop at FB and the Miller loop at CC with Tian's probe, at loads of 0, 10 uA, 100 uA, 1 mA, 3 mA and 10 mA. The Miller loop is probed with the main loop open at AC and closed at DC. The figure is the least signed margin (180 degrees plus the phase unwrapped from the low-frequency branch) over every 0 dB crossing, and the bench also applies a small load step at each load and returns a margin of 0 unless the ringing decays.
