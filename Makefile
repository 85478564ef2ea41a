SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/purl_lock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP     := build/typical

.DEFAULT_GOAL := all
include mk/seq.mk
include mk/measure.mk
include mk/model.mk
include mk/datasheet.mk

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all test typical lockrange lockrange-table grid fixture fsens perfinger layout extracted layout-png clean

# default
all: typical

# whole circuit at typical, its four benches side by side, then the table
TYP_SIM = signoff sim $(CONFIG) $(1) --corner tt $(2) --out $(TYP)/$(1) > $(TYP)/$(1).txt 2>&1 &

typical: seq seq-netlist extracted
	@rm -rf $(TYP); mkdir -p $(TYP)
	@$(call TYP_SIM,rf,--samples 0 --at fin=2.44e9) \
	$(call TYP_SIM,freerun,--samples 0) \
	$(call TYP_SIM,wake,--at fin=2.44e9) \
	$(call TYP_SIM,pdown,--at temp=85) \
	wait
	@cat $(TYP)/rf.txt $(TYP)/freerun.txt $(TYP)/wake.txt $(TYP)/pdown.txt
	python3 benches/typical_table.py $(TYP)

# known-answer tests, then signoff run of every configuration
test: seq seq-netlist extracted measure-test
	@mkdir -p build
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/$$(basename $$c .toml).signoff.txt; \
	  last=$$(tail -n 1 build/$$(basename $$c .toml).signoff.txt); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make test: $$c ended: $$last"; status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending: what is not met"; cat signoff/pending; \
	exit $$status

# records outside CI (doc/records.md); J: cores a sim may use. signoff sim exits 1 when a row
# misses, as rows do outside the band: its exit is printed, and the scripts judge the runs.
J ?= 2
comma := ,
space := $(subst ,, )
SIM_EXIT = echo "signoff sim: exit $${PIPESTATUS[0]}"

# rf lock range at one corner, f_free there, and the half-ranges
CORNER ?= tt
LR     ?= build/lockrange
LR_FIN := 2.20e9 2.22e9 2.24e9 2.26e9 2.28e9 2.30e9 2.32e9 2.34e9 2.36e9 2.38e9 2.40e9 2.42e9 2.44e9 \
          2.46e9 2.48e9 2.50e9 2.52e9 2.54e9 2.56e9 2.58e9 2.60e9 2.62e9 2.64e9 2.66e9 2.68e9 2.70e9 \
          2.4835e9
LR_FINS := $(subst $(space),$(comma),$(strip $(LR_FIN)))
LR_CORNERS := tt ss_hot ss_cold_1v6 ff_hot_1v4 ff_hot

lockrange: seq extracted
	@mkdir -p $(LR)
	signoff sim $(CONFIG) rf --corner $(CORNER) --samples 0 -j $(J) --at fin=$(LR_FINS) \
	  --out $(LR)/$(CORNER)/rf | tee $(LR)/$(CORNER).rf.txt; $(SIM_EXIT)
	signoff sim $(CONFIG) freerun --corner $(CORNER) --samples 0 -j 1 \
	  --out $(LR)/$(CORNER)/freerun | tee $(LR)/$(CORNER).freerun.txt; $(SIM_EXIT)
	python3 benches/lockrange.py --fin $(LR_FINS) $(LR)/$(CORNER)

# every corner's lock range from the runs already in LR
lockrange-table:
	python3 benches/lockrange.py --fin $(LR_FINS) $(wildcard $(addprefix $(LR)/,$(LR_CORNERS)))

# the specification's range: 27 crossings of process, supply and temperature (tests/cases/grid.toml), a row
# each. GRID, GRID_BENCHES (freerun rf wake, or pdown at the 85 C ones): some of them;
# CORE=schematic: the core's schematic, for a core not yet drawn
GCONFIG      := tests/cases/grid.toml
GRID_ALL     := $(foreach p,tt ss ff,$(foreach v,1v4 1v5 1v6,$(foreach t,m40 27 85,$(p)_$(v)_$(t))))
GRID         ?= $(GRID_ALL)
GRID_BENCHES ?= freerun rf wake
GO           ?= build/grid
CORE         ?= extracted
CORE_DEP     := $(if $(filter schematic,$(CORE)),,extracted)
CORE_FLAG    := $(if $(filter schematic,$(CORE)),--schematic)
BAND         := 2.40e9 2.44e9 2.4835e9
EDGES        := 2.40e9 2.4835e9
GRID_CS      := $(subst $(space),$(comma),$(strip $(GRID)))
GRID_SIM      = signoff sim $(GCONFIG) $(1) --corner $(GRID_CS) --samples 0 -j $(J) $(CORE_FLAG) $(2) \
                --out $(GO)/$(1) | tee $(GO)/$(1).txt; $(SIM_EXIT)
GRID_COLS_freerun := freerun.fosc_ghz freerun.startup_ns
GRID_COLS_rf      := $(foreach f,$(BAND),rf.pout_dbm@fin=$(f) rf.pae_pct@fin=$(f) rf.s11_db@fin=$(f)) \
                     $(foreach f,$(EDGES),rf.drift_deg@fin=$(f)) rf.tail_ma@fin=2.44e9 rf.iref_headroom_v@fin=2.44e9
GRID_COLS_wake    := wake.settle_ns@fin=2.44e9 wake.ready_ns@fin=2.44e9
GRID_COLS_pdown   := pdown.ipd_ua@temp=85 pdown.m5_vmax_v@temp=85

grid: seq seq-netlist $(CORE_DEP)
	@mkdir -p $(GO)
	$(if $(filter freerun,$(GRID_BENCHES)),$(call GRID_SIM,freerun))
	$(if $(filter rf,$(GRID_BENCHES)),$(call GRID_SIM,rf,--at fin=$(subst $(space),$(comma),$(BAND))))
	$(if $(filter wake,$(GRID_BENCHES)),$(call GRID_SIM,wake,--at fin=2.44e9))
	$(if $(filter pdown,$(GRID_BENCHES)),$(call GRID_SIM,pdown))
	python3 benches/runfigs.py grid --corners $(GRID_CS) --csv $(GO).csv \
	  $(addprefix --col ,$(foreach b,$(GRID_BENCHES),$(GRID_COLS_$(b)))) $(addsuffix .txt,$(addprefix $(GO)/,$(GRID_BENCHES)))

# the fixture's tolerance: the lock at the band edges with every L and C of both baluns at FX times its
# value (fx in benches/baluns.spice); FX_CORNERS, FX_FIN: some of them
FX_CORNERS ?= tt,ss_cold_1v6,ff_hot_1v4
FX_FIN     ?= $(subst $(space),$(comma),$(EDGES))
FX         ?= 0.98,1.02
FO         ?= build/fixture

fixture: seq $(CORE_DEP)
	@mkdir -p $(dir $(FO))
	signoff sim $(CONFIG) rf --corner $(FX_CORNERS) --samples 0 -j $(J) $(CORE_FLAG) --at fin=$(FX_FIN) --at fx=$(FX) \
	  --out $(FO) | tee $(FO).txt; $(SIM_EXIT)
	python3 benches/runfigs.py grid --corners $(FX_CORNERS) --csv $(FO).csv \
	  $(foreach f,$(subst $(comma),$(space),$(FX_FIN)),$(foreach x,$(subst $(comma),$(space),$(FX)),--col rf.drift_deg@fin=$(f)$(comma)fx=$(x))) $(FO).txt

# f_free against the reference current at tt: 45, 50 and 55 uA
FS ?= build/fsens

fsens: seq extracted
	@mkdir -p $(dir $(FS))
	signoff sim $(CONFIG) freerun --corner tt --samples 0 -j $(J) --at iref_dc=45e-6,50e-6,55e-6 \
	  --out $(FS) | tee $(FS).txt; $(SIM_EXIT)
	python3 benches/runfigs.py $(FS).txt 3 fosc_ghz swing_diff_v

# the core per finger (Magic's own netlist) against the merged one, at tt: freerun and rf at the band
# edges and centre; f_free within 10 MHz and Pout within 0.2 dB
PCONFIG := tests/cases/perfinger.toml
PF      ?= build/perfinger
PF_FINS := 2.40e9,2.44e9,2.4835e9

perfinger: seq extracted
	@mkdir -p $(PF)
	signoff sim $(CONFIG) freerun --corner tt --samples 0 -j 1 \
	  --out $(PF)/merged/freerun | tee $(PF)/merged.freerun.txt; $(SIM_EXIT)
	signoff sim $(CONFIG) rf --corner tt --samples 0 -j $(J) --at fin=$(PF_FINS) \
	  --out $(PF)/merged/rf | tee $(PF)/merged.rf.txt; $(SIM_EXIT)
	signoff sim $(PCONFIG) freerun --corner tt --samples 0 -j 1 \
	  --out $(PF)/perfinger/freerun | tee $(PF)/perfinger.freerun.txt; $(SIM_EXIT)
	signoff sim $(PCONFIG) rf --corner tt --samples 0 -j $(J) --at fin=$(PF_FINS) \
	  --out $(PF)/perfinger/rf | tee $(PF)/perfinger.rf.txt; $(SIM_EXIT)
	python3 benches/perfinger.py --fin $(PF_FINS) $(PF)/merged $(PF)/perfinger | tee $(PF).txt; \
	  exit $${PIPESTATUS[0]}

# drawn core
layout: build/pa_core.gds

build/pa_core.gds: layout/pa_core.py layout/latchup.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/pa_core.py -rd out=$@
	$(KLAYOUT) -r layout/latchup.py -rd gds=$@ || { rm -f $@; exit 1; }

# extracted core, one instance a device, wiring kept
extracted: build/extracted/pa_core_merged.spice

build/extracted/pa_core_merged.spice: build/pa_core.gds layout/extract.toml layout/merge_fingers.py cells/pa_core.spice
	signoff extract layout/extract.toml pa_core
	python3 layout/merge_fingers.py build/extracted/pa_core.spice cells/pa_core.spice $@

# its picture
layout-png: build/pa_core.gds
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=doc/pa_core_layout.png

# remove build/
clean:
	rm -rf build
