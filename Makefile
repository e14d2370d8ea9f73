# SITAR track-and-hold macro

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all python rtl layout layout-figure sfdr test check level-shift overrange crossed sfdr-frequency \
	sfdr-settling figures ed-zero noise schematic clean

all: python rtl layout

# Python packages, installed once per change of the requirements file
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore

python: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	$(PIP) -r $<
	mkdir -p $(dir $@)
	touch $@

$(BUILD)/requirements-figures.stamp: requirements-figures.txt
	$(PIP) -r $<
	mkdir -p $(dir $@)
	touch $@

# sequencer, compiled as the wake bench loads it
rtl: $(BUILD)/rtl/sitar_seq.vvp

$(BUILD)/rtl/sitar_seq.vvp: rtl/sitar_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# core layout; klayout's Python module may live in its own interpreter
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: $(BUILD)/gds/sitar_core.gds

$(BUILD)/gds/sitar_core.gds: layout/sitar_core.py $(BUILD)/requirements.stamp
	$(KLAYOUT_PYTHON) layout/sitar_core.py --out $@

# picture of the core for the docs, committed
layout-figure: $(BUILD)/gds/sitar_core.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/figures/sitar_core_layout.png

# main job: the sfdr bench at the typical corner
sfdr: all
	signoff sim signoff/sitar.toml sfdr --corner tt --samples 0

test: python
	$(PYTHON) -m pytest -q tests

# The configurations run side by side to keep CI short; each log is printed
# whole once both have ended.
check: all test
	@for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  cat $(BUILD)/signoff-$$(basename $$config .toml).log; \
	done
	@for config in $(CONFIGS); do \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

# recorded runs outside the locked corners, and the sfdr bench's settling
# against a start in hold, with the extracted core
level-shift overrange crossed sfdr-frequency sfdr-settling: layout
	$(PYTHON) scripts/record_runs.py $(subst -,_,$@) > $(BUILD)/$@.txt
	mv $(BUILD)/$@.txt doc/runs/$(subst -,_,$@).txt
	cat doc/runs/$(subst -,_,$@).txt

# datasheet figures, from runs on the extracted core and the SFDR sweep's record
SFDR_RECORD ?= doc/runs/sfdr_frequency.txt
FIGURE_RUNS := $(BUILD)/records/figures

figures: layout $(BUILD)/requirements-figures.stamp
	$(PYTHON) scripts/record_runs.py figures --jobs 2 > $(BUILD)/figures.txt
	mv $(BUILD)/figures.txt doc/runs/figures.txt
	cat doc/runs/figures.txt
	$(PYTHON) scripts/plot_datasheet.py track $(FIGURE_RUNS)/ac/spec/ac doc/figures/track_response.png
	$(PYTHON) scripts/plot_datasheet.py feedthrough $(FIGURE_RUNS)/ac/spec/ac/tt doc/figures/hold_feedthrough.png
	$(PYTHON) scripts/plot_datasheet.py wake $(FIGURE_RUNS)/wake/spec/wake/tt doc/figures/wake_up.png
	$(PYTHON) scripts/plot_datasheet.py sfdr $(SFDR_RECORD) doc/figures/sfdr_frequency.png

# the input stage with C_ED moved, on copies of the core's schematic
ed-zero: python $(BUILD)/requirements-figures.stamp
	$(PYTHON) scripts/ed_zero.py --jobs 2 > $(BUILD)/ed_zero.txt
	mv $(BUILD)/ed_zero.txt doc/runs/ed_zero.txt
	$(PYTHON) scripts/plot_datasheet.py ed-zero $(BUILD)/records/ed_zero doc/figures/ed_zero_stage.png doc/figures/ed_zero_track.png
	cat doc/runs/ed_zero.txt

# noise estimate at tt, and the locked corners with the core as schematic
noise schematic: layout
	$(PYTHON) scripts/record_runs.py $@ --jobs 2 > $(BUILD)/$@.txt
	mv $(BUILD)/$@.txt doc/runs/$@.txt
	cat doc/runs/$@.txt

clean:
	rm -rf $(BUILD)
