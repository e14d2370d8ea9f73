# SITAR track-and-hold macro

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all rtl sfdr test check level-shift overrange crossed layout clean

all: rtl

# sequencer, compiled as the wake bench loads it
rtl: $(BUILD)/rtl/sitar_seq.vvp

$(BUILD)/rtl/sitar_seq.vvp: rtl/sitar_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# main job: the sfdr bench at the typical corner
sfdr: rtl
	signoff sim signoff/sitar.toml sfdr --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: rtl test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

# recorded runs outside the locked corners, with the extracted core
level-shift overrange crossed: layout
	$(PYTHON) scripts/record_runs.py $(subst -,_,$@) > $(BUILD)/$@.txt
	mv $(BUILD)/$@.txt doc/runs/$(subst -,_,$@).txt
	cat doc/runs/$(subst -,_,$@).txt

clean:
	rm -rf $(BUILD)
