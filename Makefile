# Cacsam: tables, benches, logic and sign-off
CORNER ?= tt_0v70_25c
VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
RTL := $(wildcard rtl/*.sv)

.PHONY: all venv tables lint test loop line detector outbuf div4 bias sampler jitter tuning signoff signoff-wires2 clean

all: lint test

# the pinned Python packages, built on first use
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) tables/generate.py

lint: $(RTL)
	verilator --lint-only -Wall -Irtl rtl/cacsam_logic.sv --top-module cacsam_logic

test: venv
	$(PYTHON) -m pytest -q tests

# closed loop at one corner, leaving the lock-transient and step-response plots
loop: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_transient.png \
		--step-plot doc/plots/step_response.png

line detector outbuf div4 bias sampler: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/$@.py --corner $(CORNER)

# random-jitter estimate at the slow corner, where the row is judged, leaving the phase-noise plot
jitter: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/jitter.py --corner ss_0v665_105c \
		--plot doc/plots/phase_noise_by_source.png

# tuning curves of the line at the three corners, about 10 CPU minutes a corner
TUNING_CORNERS := tt_0v70_25c ss_0v665_105c ff_0v735_m40c

tuning: doc/plots/tuning_curves.png

doc/plots/tuning_curves.png: $(TUNING_CORNERS:%=build/tuning/%/line_codes.csv) benches/plot_tuning.py
	$(PYTHON) benches/plot_tuning.py --out $@ $(foreach corner,$(TUNING_CORNERS),$(corner)=build/tuning/$(corner)/line_codes.csv)

build/tuning/%/line_codes.csv: benches/line.py blocks/cacsam_line.sp blocks/cacsam_stage.sp blocks/cacsam_header.sp blocks/cacsam_outbuf.sp | venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/line.py --tuning --corner $* --out build/tuning/$*

signoff: venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/cacsam.toml

signoff-wires2: venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/cacsam.toml -D wires=2 --out build/signoff/cacsam-wires2

clean:
	rm -rf build
