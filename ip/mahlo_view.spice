* MAHLO top level with the logic's digital view
.include mahlo.spice
.include mahlo_ctrl_view.spice

* Analog blocks and the logic's digital view
* The ports and wiring are those of mahlo_open. The analog benches use this level, and the whole-IP
* transient of the search uses mahlo_open with the logic's cell netlist.
.subckt mahlo_open_view VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT CC FBD FBA CAL CLK DONE CMPONL CMPONC
xcore VIN VSS VREF IBIAS EN VOUT CC FBD FBA CLK CMPONC enb rdy cmp
+ fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 csb0 csb1 csb2 csb3 mahlo_core
xctrl VIN VSS EN TRIM0 TRIM1 TRIM2 CAL CLK rdy cmp enb DONE CMPONL
+ fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 csb0 csb1 csb2 csb3 mahlo_ctrl_view
.ends mahlo_open_view

* Closed regulator with the logic's digital view
.subckt mahlo_view VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT CAL CLK DONE
xcore VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 VOUT VOUT fb fb CAL CLK DONE cmpon cmpon mahlo_open_view
.ends mahlo_view
