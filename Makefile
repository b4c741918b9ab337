# Cacsam: tables, benches, logic and sign-off
CORNER ?= tt_0v70_25c
VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
RTL := $(wildcard rtl/*.sv)

.PHONY: all venv tables lint test loop line search bank-steps tracking-span element-nqs detector outbuf div4 bias sampler glitch jitter tuning timing power crossings signoff signoff-wires2 deck flow layout-plot clean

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
	$(PYTHON) -m pytest -q tests doc/test_carry_mechanisms.py

# closed loop at one corner, leaving the lock-transient and step-response plots
loop: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_transient.png \
		--step-plot doc/plots/step_response.png

line search detector outbuf div4 bias sampler glitch: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/$@.py --corner $(CORNER)

# every single-code step of the coarse bank, then the moment of the step swept over half a period at
# the worst bit boundary (or at BOUNDARY to BOUNDARY+1 alone, at an input of BOUNDARY_PERIOD ps),
# tables in doc/bank_steps. About 30 CPU minutes at tt; JOBS runs that many simulations side by side.
JOBS ?= 1

bank-steps: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/bank_steps.py --corner $(CORNER) --jobs $(JOBS) \
		$(if $(BOUNDARY),--boundary $(BOUNDARY)) $(if $(BOUNDARY_PERIOD),--period $(BOUNDARY_PERIOD))

# The tracking element at the ends of the supply and temperature ranges: the logic's placement at
# 1.8, 2.0 and 2.2 GHz at each end, the DAC ceiling at 2 GHz, and what the element and the fine
# range still reach at the other ends of the same process. Tables in doc/tracking_span. VIEW=nqs
# takes the element on the kit's NQS copies of its cards, and LOGIC="NAME=VALUE ..." tries placement
# parameters that the RTL does not hold yet. About 130 CPU minutes, or 50 minutes with JOBS=3.
VIEW ?= cards
LOGIC ?=

tracking-span: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/track.py span --jobs $(JOBS) $(if $(filter nqs,$(VIEW)),--nqs) \
		$(foreach value,$(LOGIC),--logic $(value))

# the line bench's element figures at the three corners with the NQS model on, table in doc/tracking_span,
# about 25 CPU minutes
element-nqs: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/track.py nqs-figures --jobs $(JOBS) \
		$(foreach value,$(LOGIC),--logic $(value))

# the logic through the stock ORFS flow, timed at the slow and fast corners, about 25 minutes on one core
flow:
	python3 benches/flow.py --out build/flow

# picture of the routed logic, from the GDS of the last make flow
FLOW_RESULTS := build/flow/orfs/results/asap7/cacsam_logic/base

layout-plot:
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
		-rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd png=doc/plots/logic_layout.png

# corner header and cells for running a plain deck of benches/ by hand: make deck CORNER=ss_0v665_105c
deck:
	python3 benches/cacsam_sim.py --corner $(CORNER) --out build/deck/$(CORNER)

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

# start-up timing diagram, the RTL in Icarus around the model at 2.0 GHz
timing: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) tb/startup_trace.py --plot doc/plots/startup_timing.png

# power of each block in lock at tt, whole IP on transistors, about 8 CPU minutes
power: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/power.py --corner tt_0v70_25c

# each block's shortest bench once at every crossing of the ranges, about 45 CPU minutes a crossing.
# Runs are listed longest first, for make -j2.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/crossings.toml)
CROSSING_BENCHES := line detector sampler outbuf div4 bias
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/%/$(bench)/result.json))

crossings: $(CROSSING_RUNS)
	$(PYTHON) benches/crossings.py report $(CROSSINGS)

# the buffer is judged at the lowest vddl of the tracked range that the line run found
build/crossings/%/outbuf/result.json: build/crossings/%/line/result.json | venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/crossings.py run $*/outbuf

build/crossings/%/result.json: | venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/crossings.py run $*

signoff: venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/cacsam.toml

# Second report of every margin with every wire load doubled. It takes as long as CI itself, so it
# is run by hand and its table is committed under doc/wires2 with the commit and date of the run.
WIRES2_OUT := build/signoff/cacsam-wires2

signoff-wires2: venv
	mkdir -p build doc/wires2
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/cacsam.toml -D wires=2 --out $(WIRES2_OUT) \
		> build/signoff-wires2.log 2>&1; status=$$?; \
	cp $(WIRES2_OUT)/spec/table.md $(WIRES2_OUT)/spec/values.csv doc/wires2/ || exit 1; \
	{ echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"; \
	  echo "date $$(date -u +%Y-%m-%dT%H:%MZ)"; \
	  echo "command signoff run signoff/cacsam.toml -D wires=2"; \
	  grep -E '^(PASS|FAIL|OPEN|SIGNOFF)' build/signoff-wires2.log; } > doc/wires2/run.txt; \
	cat doc/wires2/run.txt; exit $$status

clean:
	rm -rf build
