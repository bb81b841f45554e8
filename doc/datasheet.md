# MAHLO datasheet

MAHLO is a 1.20 V, 10 mA low-noise LDO for a PLL domain on SKY130, compensated on chip, with its own 100 pF MIM capacitor beside the PLL domain's decoupling. The error amplifier (mahlo_ea) and the bias block (mahlo_bias) are drawn, and every figure below is simulated with those two blocks taken from Magic's capacitance extraction of their layout. The pass device, the divider, the output capacitor with its bleed and the control logic are hand-written SPICE with estimated wire loads. No figure comes from a model. The figures come from the last `signoff run` of signoff/mahlo.toml and signoff/core.toml, made by `.ci/run` on a clean clone of the repository, which ended SIGNOFF OPEN and SIGNOFF PASS.

Accuracy is taken before trim, at TRIM = 000, with the reference's own error and noise excluded. The 10 kOhm reference resistor's thermal noise is included in the noise figure.

## Pins

| pin | direction | function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | input | 0.9 V reference, from a 10 kOhm source |
| IBIAS | input | 1 uA bias current into the block |
| EN | input | enable, logic level of VIN |
| TRIM2:0 | input | static trim, two's complement, 10 mV a step at VOUT, 000 gives 1.200 V |
| VOUT | output | 1.20 V, 0 to 10 mA |

## Operating conditions

| quantity | value |
|---|---|
| input voltage | 1.62 to 1.98 V |
| output voltage | 1.20 V at TRIM = 000, 1.16 to 1.23 V over the trim range |
| load current | 0 to 10 mA |
| PLL decoupling on VOUT | 50 pF behind 2 Ohm of supply grid; 30 to 70 pF on the schematic, see Stability |
| reference | 0.9 V through 10 kOhm |
| bias current | 1 uA |
| temperature | -20 to 105 C |

## Figures by corner

Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high), ss_hot (1.62 V, 105 C, high) and ff_hot (1.98 V, 105 C, low). The accuracy row gives the worst of 30 mismatch samples at each corner. A dash marks a figure that the specification asks for at tt only. Every figure is from the extracted core.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| VOUT at 10 mA, 40 us after EN (V) | 1.176 to 1.224 | 1.200 | 1.199 | 1.200 | 1.203 |
| accuracy over line and load, worst sample (%) | 2 | 1.08 | 0.99 | 1.39 | 1.54 |
| line deviation, 1.62 V against 1.80 V at 10 mA (%) | 1 | 0.048 | 0.046 | 0.053 | 0.081 |
| output noise, 10 Hz to 100 kHz, 10 mA (uVrms) | 80 | 62.4 | 64.3 | 70.2 | 61.5 |
| least phase margin, both loops, 50 pF (deg) | 45 | 45.6 | 46.7 | 47.0 | 46.2 |
| least phase margin with 30 pF of PLL decoupling (deg) | 45 (own row) | 41.8 | 43.0 | 43.2 | 41.7 |
| least phase margin with 70 pF of PLL decoupling (deg) | 45 (own row) | 49.0 | 50.0 | 50.3 | 42.8 |
| PSRR at 10 kHz, 10 mA (dB) | 40 | 51.4 | 46.3 | 45.1 | 51.7 |
| PSRR at 1 MHz, 10 mA (dB, stretch) | 20 | 18.4 | 14.4 | 14.3 | 21.4 |
| quiescent current, no load (uA) | 300 | 288.4 | - | - | - |
| start-up overshoot, 10 us VIN ramp (%) | 5 | 0.32 | 0.014 | 0.38 | 0.98 |
| start-up settling error from 50 us (%) | 1 | 0.0016 | 0.0022 | 0.0024 | 0.0014 |
| bias current over its running value, least case | 0.95 | 1.000 | 1.001 | 1.000 | 1.000 |
| load step 0.1 to 10 mA, peak deviation (mV, stretch) | 120 | 44.0 | 59.0 | 65.5 | 32.4 |
| overshoot after an EN toggle (%) | 5 | 0.048 | 0.050 | 0.061 | 0.036 |
| overshoot with IBIAS 100 us late (%) | 5 | 0.16 | 0.048 | 0.028 | 1.20 |
| VOUT with IBIAS absent (mV) | 100 | under 0.01 | under 0.01 | under 0.01 | 0.073 |

The last three rows and the two rows with other PLL decoupling are the project's own, from the design review. The rows on the blocks alone, from signoff/core.toml, are below.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| amplifier DC gain into the pass device's gate, 10 mA (dB) | 20 | 35.1 | 34.7 | 33.7 | 33.5 |
| bias current over its running value after a 10 us ramp, bias block alone | 0.95 | 1.0007 | 1.0010 | 1.0007 | 1.0005 |

## Stability

Two loops are measured with Tian's probe at every load from none to 10 mA. The main loop is opened at FB with the Miller loop closed, and the Miller loop at CC with the main loop open at AC and closed at DC. The margin is signed and taken at every 0 dB crossing. The least margin with the bench's 50 pF of PLL decoupling is 45.6 degrees at tt, at the Miller loop's crossing of 23.5 MHz at 10 mA. At ff_hot the main loop at no load reads 46.5 degrees at 5.0 MHz. A small load kick decays at every load and corner.

You must keep the PLL domain's decoupling near 50 pF. The schematic holds 45 degrees from 30 to 70 pF, but on the extracted core the margin falls to 41.7 degrees at 30 pF and 42.8 degrees at 70 pF at ff_hot, and already to 44.6 degrees at 45 pF at tt (`signoff sim signoff/mahlo.toml loop --corner tt --at cpll=45p` on the extracted core). That range is therefore not met, and the row stays open. With 10 pF the Miller loop fell to 38.4 degrees at tt in a loop run on the schematic before the core was drawn.

## Start-up and enable

The bias block raises RDY once its beta multiplier runs, and the amplifier waits about 5 us more before it releases GATE from VIN and X from VSS. While the hold is on, VOUT is pulled to VSS through a small NMOS, so the output stays near 0 V with IBIAS absent. The output slews up at a rate set by the first-stage current and Cc.

## Layout

The amplifier is 132.6 x 176.2 um (23,368 um2) and the bias block 103.1 x 151.3 um (15,600 um2), from the lvs check of signoff/core.toml. Both pass the kit's KLayout DRC deck and Magic's full rules with no error and match their schematics in netgen. The input pair is in common centroid with dummies inside guard rings, the folding sources, the mirror and the multiplier's mirrors are interdigitated with dummies, and the matched resistors are interleaved with dummies. The picture is made by doc/core_picture.py from the GDS that `make layout` writes.

![Drawn core: amplifier left, bias block right](core.png)

## Curves

Both plots are made by `make plots` (the script mahlo/plots.py) from the raw files of the tt runs that `make` leaves in build/make, on the extracted core.

![Output noise density at 10 mA, tt](noise_tt.png)

![Loop gain at the FB and CC probes, tt](loop_tt.png)
