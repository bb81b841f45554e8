# MAHLO

CONFIG := signoff/mahlo.toml
BENCHES := regulate dc noise loop psrr iq startup biasstart loadstep
PYTHON ?= python3

.PHONY: all test pytest signoff crossings poles noload decap plots layout divider clean

# run every bench once at tt and print the table
# A missed row is printed and does not stop the loop; a run without figures does.
all: layout
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/make/$$bench > build/$$bench.tt.log 2>&1; \
	  grep -q "^$$bench tt: .*=" build/$$bench.tt.log || { cat build/$$bench.tt.log; exit 1; }; \
	  head -n 1 build/$$bench.tt.log; \
	done
	@cat build/make/*/spec/table.md | sort -ru

all test signoff crossings poles noload decap: | build
build:
	mkdir -p build

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration reads the drawn core from build/gds.
# Each run prints its time, also when it fails.
signoff: layout flow model
	@for config in signoff/core.toml $(CONFIG) signoff/crossings.toml; do \
	  echo "signoff run $$config"; start=$$(date +%s); status=0; \
	  signoff run $$config || status=$$?; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  test $$status -eq 0 || exit $$status; \
	done

# operating-point headroom at the corner crossings
# The bench reads device names, so it runs on the schematic.
crossings:
	signoff sim $(CONFIG) headroom --corner ss_cold --schematic 2>&1 | head -n 1
	signoff sim $(CONFIG) headroom --corner ff_hot --schematic 2>&1 | head -n 1
	signoff sim $(CONFIG) headroom --corner ff_hot --at vdd=1.62 --schematic 2>&1 | head -n 1

# Miller loop pole table and pass-to-diode ratio at every corner, on the schematic
poles:
	@for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim $(CONFIG) poles --corner $$corner --schematic 2>&1 | head -n 1; \
	done

# no-load pass current at every corner
noload:
	@for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim $(CONFIG) noload --corner $$corner --schematic 2>&1 | head -n 1; \
	done

# loop margin against PLL decoupling at tt and ff_hot, on the extracted core
# A missed row does not stop the sweep; a run that left no loop data fails in mahlo.decap.
DECAP_CORNERS := tt,ff_hot
DECAP_VALUES := 1p,20p,50p,100p,200p,500p
decap: layout
	-signoff sim $(CONFIG) loop --corner $(DECAP_CORNERS) --at cpll=$(DECAP_VALUES) --samples 0 \
	  --out build/decap > build/decap.log 2>&1
	$(PYTHON) -m mahlo.decap build/decap --corners $(DECAP_CORNERS) --values $(DECAP_VALUES) \
	  --plot doc/decap.png > build/decap.md
	@cat build/decap.md

# feedback divider netlist, typed out by its script
divider:
	$(PYTHON) -m mahlo.divider

# core layout into build/gds
layout: | build
	$(PYTHON) layout/core.py

# datasheet plots from the tt runs of make
plots:
	$(PYTHON) -m mahlo.plots

include mahlo/Makefile.inc

# model, logic and flow, and the model's sweeps
-include model/Makefile.inc
-include flow/Makefile.inc
-include sweeps/Makefile.inc

clean:
	rm -rf build
