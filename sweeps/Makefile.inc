# Model sweeps: load steps and ripple spectra on the fitted model

SWEEP_CORNERS ?= tt ss_cold ss_hot ff_hot
COMPARED_CORNERS := tt ss_hot
SIGNOFF_SIM = signoff sim $(CONFIG) --samples 0 -j 1

.PHONY: loadsteps ripple

# load steps from 10 uA to 10 mA and back at four edges, with the loadstep bench beside them
# A failed run is recorded in doc/sweeps.md first, and fails the target after the report.
loadsteps: fit layout
	@mkdir -p build/sweeps/transistors; status=0; \
	for corner in $(SWEEP_CORNERS); do \
	  $(PYTHON) -m mahlo.sweeps loadsteps --corner $$corner || status=1; \
	done; \
	for corner in $(COMPARED_CORNERS); do \
	  echo "sweeps: signoff sim loadstep at $$corner"; \
	  $(SIGNOFF_SIM) loadstep --corner $$corner --out build/sweeps/transistors/loadstep_$$corner \
	    > build/sweeps/transistors/loadstep_$$corner.log 2>&1 || status=1; \
	done; \
	echo "sweeps: signoff sim loadstep at tt with 10 ns edges"; \
	$(SIGNOFF_SIM) loadstep --corner tt --at t_edge=10n --out build/sweeps/transistors/loadstep_tt_10n \
	  > build/sweeps/transistors/loadstep_tt_10n.log 2>&1 || status=1; \
	$(PYTHON) -m mahlo.sweeps report || status=1; \
	exit $$status

# VIN rejection from 10 Hz to 10 MHz at no load and 10 mA, with the psrr bench beside it
ripple: fit layout
	@mkdir -p build/sweeps/transistors; status=0; \
	for corner in $(SWEEP_CORNERS); do \
	  $(PYTHON) -m mahlo.sweeps ripple --corner $$corner || status=1; \
	done; \
	for corner in $(COMPARED_CORNERS); do \
	  echo "sweeps: signoff sim psrr at $$corner"; \
	  $(SIGNOFF_SIM) psrr --corner $$corner --out build/sweeps/transistors/psrr_$$corner \
	    > build/sweeps/transistors/psrr_$$corner.log 2>&1 || status=1; \
	done; \
	$(PYTHON) -m mahlo.sweeps report || status=1; \
	exit $$status
