# gainslope-dco
SHELL := /bin/bash
CONFIG := signoff/gainslope_dco.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_hot,ss_cold,ff_cold
WORD ?= 131072
COARSE ?= 8

.PHONY: all typ corners core model datasheet test unit signoff pending clean check-word

all: logic

include rtl/logic.mk

# whole DCO at tt for one word
check-word:
	@python3 benches/word.py $(WORD) $(COARSE)

typ: check-word
	$(MAKE) --no-print-directory logic
	signoff sim $(CONFIG) typ --corner tt --at word=$(WORD) --at coarse=$(COARSE)

# every bench at every corner, with the DAC units' mismatch
corners: logic
	signoff sim $(CONFIG) whole pushing psrr coverage fine_gain dac_levels biquad startup buffer --corner $(CORNERS)
	signoff sim $(CONFIG) dac_levels --corner tt --samples 8

core model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

unit:
	python3 -m pytest -q tests

signoff: logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; sed -e '/^\s*#/d' -e '/^\s*$$/d' -e 's/^/  /' signoff/pending

test: unit signoff

clean:
	rm -rf build
