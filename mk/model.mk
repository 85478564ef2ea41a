# real-number model (doc/design.md, Model)
MODEL_SV      := model/purl_lock_model.sv
MODEL_CORNERS := tt ss_hot ss_cold_1v6 ff_hot_1v4 ff_hot
MODEL_RUNS    ?= build/model
MODEL_SWEEP   ?= build/model_sweep

.PHONY: model-params model-test model-sweep

# model/params/CORNER.svh from the model bench's block runs at each corner, J at once
model-params: seq extracted
	@mkdir -p $(MODEL_RUNS)
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(J) \
	  --out $(MODEL_RUNS) | tee $(MODEL_RUNS).txt; $(SIM_EXIT)
	for c in $(MODEL_CORNERS); do \
	  python3 model/model_fit.py $(MODEL_RUNS)/spec/model/$$c $$c model/params/$$c.svh > /dev/null || exit 1; \
	done

# the model's known-answer case in Icarus (measure-test runs it too); Verilator -Wall lint
model-test:
	@mkdir -p build
	verilator --lint-only -Wall --timing -DPURL_PARAMS='"model/params/tt.svh"' $(MODEL_SV)
	iverilog -g2012 -DPURL_PARAMS='"tests/cases/model_params.svh"' -s model_check -o build/model_check.vvp \
	  tests/cases/model_check.sv $(MODEL_SV)
	vvp -n build/model_check.vvp

# lock range of the model at every corner, -3, -10 and -20 dBm, +-300 MHz in 1 MHz steps; J at once
model-sweep:
	@mkdir -p $(MODEL_SWEEP)
	@start=$$(date +%s); \
	for c in $(MODEL_CORNERS); do \
	  iverilog -g2012 -DPURL_PARAMS='"model/params/'$$c'.svh"' -s model_sweep -o $(MODEL_SWEEP)/$$c.vvp \
	    tb/model_sweep.sv $(MODEL_SV) || exit 1; \
	done; \
	printf '%s\n' $(MODEL_CORNERS) | xargs -P $(J) -I{} sh -c 'vvp -n $(MODEL_SWEEP)/{}.vvp > $(MODEL_SWEEP)/{}.txt' \
	  || exit 1; \
	python3 model/model_sweep.py --csv $(MODEL_SWEEP).csv \
	  $(foreach c,$(MODEL_CORNERS),$(c)=$(MODEL_SWEEP)/$(c).txt) || exit 1; \
	echo "model-sweep: $$(( $$(date +%s) - start )) s, $(J) at once"
