# datasheet and its plots (doc/design.md, Datasheet); the plots need matplotlib, made outside CI
.PHONY: datasheet plots wake-record plot-lockmodel

# tables of doc/datasheet.md from a whole run's values; DS_RUN names the run
DS_VALUES ?= build/signoff/purl_lock/spec/values.csv
DS_RUN    ?=

datasheet:
	@test -n "$(DS_RUN)" || { echo "make datasheet: name the run, as DS_RUN='run N, commit C, date'"; exit 1; }
	python3 doc/datasheet.py --values $(DS_VALUES) --run "$(DS_RUN)" doc/datasheet.md

# one wake run at tt for the wake plot
WAKE     ?= build/wake
WAKE_RUN := $(WAKE)/spec/wake/tt_fin_2440000000.0

wake-record: seq extracted
	signoff sim $(CONFIG) wake --corner tt --at fin=2.44e9 --out $(WAKE) | tee $(WAKE).txt; $(SIM_EXIT)

# from the records: make lockrange at every corner (LR) and wake-record (WAKE)
plots:
	python3 doc/plots.py band $(LR) doc/plot_band.png
	python3 doc/plots.py wake $(WAKE_RUN) doc/plot_wake.png

# model sweep (make model-sweep's CSV) against the lock-range runs
SWEEP ?= build/model_sweep.csv

plot-lockmodel:
	python3 doc/plots.py lockmodel $(SWEEP) $(LR) doc/plot_lock_model.png
