# gainslope-dco
SHELL := /bin/bash
CONFIG := signoff/gainslope_dco.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_hot,ss_cold,ff_cold
CROSSED := x_ss_bcs,x_ff_wcs,x_ff_hot_lowv,x_ss_cold_highv
WORD ?= 131072
COARSE ?= 8
DWA ?= 1

.PHONY: all typ corners crossed cv core model modes switching datasheet test unit signoff pending clean check-word built

all: logic

include rtl/logic.mk
include layout/core.mk

# the logic's library and the drawn core's netlist, which every simulation of the core reads
built:
	$(MAKE) --no-print-directory logic core-netlist

# whole DCO at tt for one word
check-word:
	@python3 benches/word.py '$(WORD)' '$(COARSE)' '$(DWA)'

typ: check-word
	$(MAKE) --no-print-directory built
	signoff sim $(CONFIG) typ --corner tt --at word=$(WORD) --at coarse=$(COARSE) --at dwa=$(DWA)

# every bench at every corner, with mismatch of the DAC units and of the VBV reference
corners:
	$(MAKE) --no-print-directory built
	signoff sim $(CONFIG) whole pushing psrr coverage fine_gain dac_levels biquad startup buffer vbv_ref vctrl_noise --corner $(CORNERS)
	signoff sim $(CONFIG) dac_levels vbv_ref fine_gain --corner tt --samples 8

# the whole circuit with DWA off at every corner, for the table of modes (the model prints both)
modes:
	$(MAKE) --no-print-directory built
	signoff sim $(CONFIG) whole --corner $(CORNERS) --at dwa=0 --out build/signoff/gainslope_dco.sim.modes

# the DAC units' switching error at every corner and over 8 mismatch samples
switching:
	signoff sim $(CONFIG) dac_switching --corner $(CORNERS) --out build/signoff/gainslope_dco.sim.switching
	signoff sim $(CONFIG) dac_switching --corner tt --samples 8 --out build/signoff/gainslope_dco.sim.switching_mismatch

# each block's shortest testbench at the crossed corners, outside CI
crossed:
	$(MAKE) --no-print-directory built
	signoff sim signoff/crossed/crossed.toml vbv_ref dac_levels biquad psrr fine_gain startup buffer --corner $(CROSSED)

# gain against VGB at every corner, and its plot
cv:
	$(MAKE) --no-print-directory built
	signoff sim $(CONFIG) kv_sweep --corner $(CORNERS)
	python3 doc/plot_varactor_cv.py build/signoff/gainslope_dco.sim.kv_sweep/spec/kv_sweep

# the drawn core: DRC, LVS, extraction and its own row
core:
	$(MAKE) --no-print-directory core-netlist
	signoff run signoff/dco_core.toml

# the model at tt, and its phase-noise spectrum
MODEL_RUN := build/signoff/gainslope_dco.sim.model/spec/model/tt
model:
	$(MAKE) --no-print-directory built
	signoff sim $(CONFIG) model --corner tt --samples 0
	python3 doc/plot_phase_noise.py $(MODEL_RUN)/phase_noise.csv --out doc/phase_noise.png

# the datasheet from a finished signoff run, e.g. make datasheet RUN="clean-clone .ci/run of 628b48b, 2026-12-20"
RUNDIR ?= build/signoff/gainslope_dco
RUN ?=
MODES ?=
datasheet:
	python3 doc/datasheet.py $(RUNDIR) --run "$(RUN)" $(if $(MODES),--modes $(MODES))

unit:
	python3 -m pytest -q tests

# The configurations run side by side, each into its own log, printed when all have ended.
signoff: built
	@mkdir -p build; status=0; pids=(); \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; sed -e '/^\s*#/d' -e '/^\s*$$/d' -e 's/^/  /' signoff/pending

test: unit signoff

clean:
	rm -rf build
