# lilpamrx: the main job and the tests.
#   make lane    the whole lane at tt (transistors), printing its results table
#   make test    the tests (pytest), then the sign-off run over every corner
# Both install what they need first (make setup). Other targets: tables,
# channel, rtl, signoff, clean.

PYTHON ?= python3
SIGNOFF_CFG = signoff/lilpamrx.toml

.PHONY: all setup lane test pytest signoff tables channel rtl clean

all: lane

# Python packages the project imports, and the tools it needs on PATH.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for t in ngspice verilator yosys signoff make; do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH"; exit 1; }; done
	$(MAKE) -C rtl harness

# The main job: the lane bench at the typical corner, under the sign-off tool.
lane: setup
	signoff sim $(SIGNOFF_CFG) lane --corner tt

# What CI runs: the tests, then sign-off (its last line is the verdict).
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending (open items) =="; cat signoff/pending; echo
	signoff run $(SIGNOFF_CFG)

# Design-time tables and generated files (committed where generated).
tables:
	$(PYTHON) model/gmid.py --out build/gmid

channel:
	$(PYTHON) channel/channel.py

rtl:
	$(MAKE) -C rtl harness

clean:
	rm -rf build
