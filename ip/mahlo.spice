* MAHLO low-noise LDO, top level
.include mahlo_bias.spice
.include mahlo_ea.spice
.include mahlo_pass.spice
.include mahlo_fb.spice
.include mahlo_cout.spice
.include mahlo_ctrl.spice

* Wiring with the two loop break points brought out
* FBD is the divider tap, FBA the amplifier input and CC the Miller capacitor's top plate.
.subckt mahlo_open VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT CC FBD FBA

* blocks
xctrl VIN VSS EN TRIM0 TRIM1 TRIM2 enb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 mahlo_ctrl
xbias VIN VSS IBIAS EN enb nb pb nc pc nbl rdy mahlo_bias
xea VIN VSS VREF FBA CC gate nb pb nc pc rdy EN enb nbl mahlo_ea
xpass VIN gate VOUT mahlo_pass
xfb VIN VSS VOUT FBD sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 mahlo_fb
xcout VIN VSS VOUT nbl EN mahlo_cout

* estimated wire loads between blocks
* The bias and the amplifier are drawn and carry their extracted wiring, so NB, PB, PC and RDY,
* which run only between the two, get no estimate; the short route between the blocks is not drawn.
cw_gate gate VSS 60f
cw_fbd FBD VSS 15f
cw_fba FBA VSS 15f
cw_vout VOUT VSS 250f
cw_cc CC VSS 10f
cw_nbl nbl VSS 40f
cw_enb enb VSS 20f
.ends mahlo_open

* Closed regulator
.subckt mahlo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT
xcore VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT VOUT fb fb mahlo_open
.ends mahlo
