# Trim search register bench, flow and netlist

PYTHON ?= python3

.PHONY: logic flow ctrl-netlist

# RTL bench, reset test and power-up test in Icarus
logic:
	$(PYTHON) -m mahlo.logic

# stock OpenROAD flow into build/flow, which also writes build/flow/mahlo_ctrl.spice
flow:
	$(PYTHON) -m mahlo.flow

# flow's netlist over ip/mahlo_ctrl.spice
ctrl-netlist: flow
	$(PYTHON) -m mahlo.ctrl_netlist build/flow --install
