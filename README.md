# MAHLO

MAHLO is a low-noise, output-capacitorless LDO hard block for the PLL and clock domain of a SKY130 SoC. It turns a 1.62 to 1.98 V rail into 1.20 V at 0 to 10 mA and is stable on on-chip capacitance alone. An NMOS-input folded cascode drives an NMOS second stage, whose current a diode-connected PMOS carries and the pass device mirrors. Cascode Miller compensation feeds VOUT back through a 2 pF MIM capacitor into the mirror-side folding node of the first stage. The analog blocks are hand-written SPICE on sky130A and are simulated in ngspice. The error amplifier and the bias block are drawn by a gdstk script from the kit's own Magic device generators, and every row is simulated with those two blocks taken from their extraction. The trim decoder is SystemVerilog, checked in Icarus, placed and routed by the kit's stock OpenROAD flow, and simulated as the cell netlist generated from the routed design. A Verilog-A model, fitted from block benches at each corner, runs the long load-step and ripple sweeps.

```
 VIN ──┬───────────────────┬─────────────────┬───────────────┐
       │                   │                 │               │
 IBIAS─┤►[mahlo_bias]══NB,PB,NC,PC,RDY══►[mahlo_ea]──GATE──►[mahlo_pass]──┬── VOUT
 EN ───┤►      │ NBL        VREF──►INP   INN◄──FB──┐   CC◄──────────────────┤
       │       └──────────────────────►[mahlo_cout] (100 pF MIM, bleed)◄───┤
 TRIM2:0 ►[mahlo_ctrl]──SEL7:0, SELB7:0──►[mahlo_fb]◄─────────────────────┘
```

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

## Results

The table gives the worst figure over the corners tt, ss_cold, ss_hot and ff_hot in the last `signoff run` of signoff/mahlo.toml, made by `.ci/run` on a clean clone, which ended SIGNOFF OPEN. Every figure is from the extracted core: mahlo_ea and mahlo_bias come from Magic's capacitance extraction of their layout, and the other blocks are schematic with estimated wire loads. No figure comes from a model. The MAHLO datasheet gives each corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| main function at tt | 1.176 to 1.224 V | 1.200 V | tt | met |
| main function | 1.176 to 1.224 V | 1.199 V | ss_cold | met |
| accuracy over line, load and 30 mismatch samples | 2% | 1.54% | ff_hot | met |
| line deviation at 1.62 V | 1% | 0.081% | ff_hot | met |
| output noise, 10 Hz to 100 kHz, 10 mA | 80 uVrms | 70.2 uVrms | ss_hot | met |
| phase margin, both loops, 0 to 10 mA | 45 deg | 45.6 deg | tt | met |
| phase margin with 30 and 70 pF of PLL decoupling (own row) | 45 deg | 41.7 deg | ff_hot, 30 pF | open |
| PSRR at 10 kHz, 10 mA | 40 dB | 45.1 dB | ss_hot | met |
| quiescent current at tt | 300 uA | 288.4 uA | tt | met |
| start-up overshoot | 5% | 0.98% | ff_hot | met |
| start-up settling from 50 us | 1% | 0.0024% | ss_hot | met |
| bias start-up | 0.95 | 1.000 | ss_hot | met |
| load step (stretch) | 120 mV | 65.5 mV | ss_hot | met |
| PSRR at 1 MHz (stretch) | 20 dB | 14.3 dB | ss_hot | missed |

The drawn blocks are judged on their own in signoff/core.toml, whose last run ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match for both blocks, the amplifier's DC gain into the pass device's gate (33.5 dB at worst, ff_hot, against 20 dB) and the bias block's start-up alone (1.0005 at worst). The amplifier is 23,368 um2 and the bias block 15,600 um2.

The phase margin holds with the bench's 50 pF of PLL decoupling. At 30 and 70 pF the extracted core falls below 45 degrees, so that own row stays open with the attempts recorded in the failure notes. Every open item is in signoff/pending, which CI prints.

## Using the repository

You need these tools on PATH: `signoff`, the project's sign-off command, ngspice 45, Magic, netgen, KLayout, OpenVAF, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA, and Python 3 with numpy, matplotlib, pytest and gdstk. The sky130A kit must lie under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. Only a run of `signoff` that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| command | what it does |
|---|---|
| `make` | draws the core and runs every bench once at tt, then prints the table |
| `make layout` | draws mahlo_ea and mahlo_bias into build/gds with layout/core.py |
| `make test` | runs the pytest cases and `signoff run` on signoff/core.toml and signoff/mahlo.toml |
| `make crossings` | prints the least Vds less Vdsat of the analog transistors at ss_cold, ff_hot and ff_hot at 1.62 V |
| `make poles` | prints the Miller loop's pole table and the pass-to-diode ratio at every corner, on the schematic |
| `make noload` | prints the pass-device current with no external load at every corner |
| `make gmid` | sweeps the gm/ID tables of the kit's transistors into build/gmid/ |
| `make model` | compiles model/mahlo.va into build/model/mahlo.osdi with OpenVAF |
| `make fit` | fits the model's card at every corner into build/model/CORNER and compares its noise with the transistors' |
| `make loadsteps` | runs the model's load steps from 10 uA to 10 mA, edges from 10 ns to 10 us, at every corner, beside the loadstep bench |
| `make ripple` | runs the model's PSRR from 10 Hz to 10 MHz at no load and 10 mA at every corner, beside the psrr bench |
| `make logic` | runs the decoder's Icarus bench and reset test |
| `make flow` | runs the stock OpenROAD flow on the decoder into build/flow and writes build/flow/mahlo_ctrl.spice |
| `make ctrl-netlist` | runs the flow and copies the generated cell netlist over ip/mahlo_ctrl.spice |
| `make plots` | redraws the datasheet's plots from build/signoff/mahlo, build/model and build/sweeps |
| `python3 -m mahlo.tables` | writes the figures-by-corner tables of the datasheet from a signoff run |
| `python3 doc/core_picture.py` | redraws the picture of the drawn core from build/gds |

The headroom bench's log lists every transistor's margin.

## Layout of the repository

| folder | content |
|---|---|
| ip/ | one SPICE subcircuit a block, hand-written except mahlo_ctrl.spice, which mahlo/ctrl_netlist.py generates from the flow, and the top level mahlo.spice |
| rtl/ | mahlo_ctrl.sv, the trim decoder |
| tb/ | the decoder's Icarus bench, its reference model and the reset test |
| flow/ | config.mk, SDC and slack script of the stock OpenROAD flow |
| model/ | mahlo.va, the Verilog-A model, and its make fragment |
| sweeps/ | the model's load-step and ripple decks and their make fragment |
| layout/ | core.py, the script that draws mahlo_ea and mahlo_bias |
| benches/ | plain ngspice decks, one a row, and load.spice with the bench surroundings |
| mahlo/ | Python package: raw-file reader, measurements, bench post-processing, gm/ID sweeps, headroom, the model fit and bench, the logic and flow benches, the netlist generator, sweeps, tables and plots |
| signoff/ | the sign-off configurations (mahlo.toml for the whole circuit, core.toml for the drawn blocks), the project's copy of the locked limits and the pending list |
| tests/ | pytest cases and planted faults |
| doc/ | datasheet, design review, failures and the as-built architecture |
