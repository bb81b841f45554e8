# Verilog-A model and its fit

MODEL_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: model fit

# compile the model
model: build/model/mahlo.osdi

build/model/mahlo.osdi: model/mahlo.va
	mkdir -p build/model
	openvaf model/mahlo.va -o build/model/mahlo.osdi

# fit the card at every corner into build/model/CORNER
# The model bench compares the model with the transistors and keeps the card; a run that leaves no card fails.
fit: model
	@for corner in $(MODEL_CORNERS); do \
	  rm -f build/model/$$corner/mahlo_fit.lib; \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/run/$$corner > build/model/fit.$$corner.log 2>&1; \
	  head -n 2 build/model/fit.$$corner.log; \
	  test -f build/model/$$corner/mahlo_fit.lib || { cat build/model/fit.$$corner.log; exit 1; }; \
	done
