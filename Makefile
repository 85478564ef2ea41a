SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/purl_lock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP     := build/typical

.DEFAULT_GOAL := all
include mk/seq.mk
include mk/measure.mk

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all test typical lockrange layout extracted layout-png clean

# default
all: typical

# whole circuit at typical, table
typical: seq extracted
	@mkdir -p $(TYP)
	signoff sim $(CONFIG) rf --corner tt --samples 0 --at fin=2.44e9 | tee $(TYP)/rf.txt
	signoff sim $(CONFIG) freerun --corner tt --samples 0 | tee $(TYP)/freerun.txt
	signoff sim $(CONFIG) wake --corner tt --at fin=2.44e9 | tee $(TYP)/wake.txt
	signoff sim $(CONFIG) pdown --corner tt --at temp=85 | tee $(TYP)/pdown.txt
	python3 scripts/typical_table.py $(TYP)

# known-answer tests, then signoff run of every configuration
test: seq extracted measure-test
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

# rf lock range at typical
lockrange: seq
	@mkdir -p build/lockrange
	for f in 2.20e9 2.25e9 2.30e9 2.35e9 2.55e9 2.60e9 2.65e9 2.70e9; do \
	  signoff sim $(CONFIG) rf --corner tt --samples 0 --at fin=$$f | tee build/lockrange/rf_$$f.txt; \
	done

# drawn core
layout: build/pa_core.gds

build/pa_core.gds: layout/pa_core.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/pa_core.py -rd out=$@

# extracted core, one instance a device, wiring kept
extracted: build/extracted/pa_core_merged.spice

build/extracted/pa_core_merged.spice: build/pa_core.gds scripts/merge_fingers.py cells/pa_core.spice
	signoff extract layout/extract.toml pa_core
	python3 scripts/merge_fingers.py build/extracted/pa_core.spice cells/pa_core.spice $@

# its picture
layout-png: build/pa_core.gds
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=doc/pa_core_layout.png

# remove build/
clean:
	rm -rf build
