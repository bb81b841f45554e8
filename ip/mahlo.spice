* MAHLO low-noise LDO, top level
.include mahlo_bias.spice
.include mahlo_ea.spice
.include mahlo_pass.spice
.include mahlo_fb.spice
.include mahlo_cout.spice
.include mahlo_ctrl.spice
.include mahlo_cmp.spice

* Analog blocks with the two loop break points, the comparator's enable and the logic's nets brought out
* FBD is the divider tap, FBA the amplifier input and CC the Miller capacitor's top plate.
* CMPONC is the comparator's enable, so that a bench can bias it.
.subckt mahlo_core VIN VSS VREF IBIAS EN VOUT CC FBD FBA CLK CMPONC ENB RDY CMP
+ FSB0 FSB1 FSB2 FSB3 FSB4 FSB5 FSB6 FSB7 CSB0 CSB1 CSB2 CSB3

* blocks
xbias VIN VSS IBIAS EN ENB nb pb nc pc nbl RDY mahlo_bias
xea VIN VSS VREF FBA CC gate nb pb nc pc RDY EN ENB nbl mahlo_ea
xpass VIN gate VOUT mahlo_pass
xfb VIN VSS VOUT FBD tapref FSB0 FSB1 FSB2 FSB3 FSB4 FSB5 FSB6 FSB7 CSB0 CSB1 CSB2 CSB3 mahlo_fb
xcout VIN VSS VOUT nbl EN mahlo_cout
xcmp VIN VSS tapref VREF nb CMPONC CLK CMP mahlo_cmp

* estimated wire loads between blocks
* The bias and the amplifier are drawn and carry their extracted wiring, so PB, NC and PC, which run
* only between the two, get no estimate; the short route between the blocks is not drawn. NB and RDY
* also run to the comparator and the logic, so they get the wire of that route.
cw_gate gate VSS 60f
cw_fbd FBD VSS 15f
cw_fba FBA VSS 15f
cw_vout VOUT VSS 250f
cw_cc CC VSS 10f
cw_nbl nbl VSS 40f
cw_enb ENB VSS 20f
cw_tapref tapref VSS 15f
cw_cmp CMP VSS 10f
cw_cmpon CMPONC VSS 10f
cw_nb nb VSS 20f
cw_rdy RDY VSS 20f
.ends mahlo_core

* Analog blocks and the logic, with the loop break points and the comparator's enable brought out
* CMPONL is the logic's comparator enable.
.subckt mahlo_open VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT CC FBD FBA CAL CLK DONE CMPONL CMPONC
xcore VIN VSS VREF IBIAS EN VOUT CC FBD FBA CLK CMPONC enb rdy cmp
+ fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 csb0 csb1 csb2 csb3 mahlo_core
xctrl VIN VSS EN TRIM0 TRIM1 TRIM2 CAL CLK rdy cmp enb DONE CMPONL
+ fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 csb0 csb1 csb2 csb3 mahlo_ctrl
.ends mahlo_open

* Closed regulator
.subckt mahlo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT CAL CLK DONE
xcore VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT VOUT fb fb CAL CLK DONE cmpon cmpon mahlo_open
.ends mahlo
