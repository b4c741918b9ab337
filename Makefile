# Cacsam: tables, benches, logic and sign-off
CORNER ?= tt_0v70_25c
PYTHON ?= python3
RTL := $(wildcard rtl/*.sv)

.PHONY: all tables lint test loop line detector outbuf div4 bias sampler signoff signoff-wires2 clean

all: lint test

tables:
	$(PYTHON) tables/generate.py

lint: $(RTL)
	verilator --lint-only -Wall -Irtl rtl/cacsam_logic.sv --top-module cacsam_logic

test:
	$(PYTHON) -m pytest -q tests

# closed loop at one corner, leaving the lock-transient plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_transient.png

line detector outbuf div4 bias sampler:
	$(PYTHON) benches/$@.py --corner $(CORNER)

signoff:
	signoff run signoff/cacsam.toml

signoff-wires2:
	signoff run signoff/cacsam.toml -D wires=2 --out build/signoff/cacsam-wires2

clean:
	rm -rf build
