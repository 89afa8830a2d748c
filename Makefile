# lilpamrx: the main job and the tests.
#   make lane    the whole lane at tt (transistors), printing its results table
#   make test    the tests (pytest) beside the sign-off runs over every corner
# Both install what they need first (make setup). Other targets: tables,
# channel, rtl, rtl-case, crossed, signoff, layout, extracted, layout-plot,
# signoff-ctle, long-runs, offset-run, equaliser, flow, clean.

PYTHON ?= python3
SIGNOFF_CFG = signoff/lilpamrx.toml

.PHONY: all setup lane test pytest signoff tables channel rtl rtl-case crossed long-runs offset-run flow clean equaliser

all: lane

# Python packages the project imports, and the tools it needs on PATH.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for t in ngspice verilator iverilog yosys signoff make; do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH"; exit 1; }; done
	$(MAKE) -C rtl harness

# The main job: the lane bench at the typical corner, under the sign-off tool.
# signoff prints its table only at the end: bench/follow.py prints the bench's
# log beside it, a line a stage, and exits with signoff's status.
LANE_LOG = build/signoff/lilpamrx.sim.lane/spec/lane/tt/command.log
lane: setup extracted
	$(PYTHON) bench/follow.py $(LANE_LOG) -- signoff sim $(SIGNOFF_CFG) lane --corner tt

# What CI runs: the tests beside sign-off (the drawn CTLE's own
# configuration, then the lane's, whose verdict is the last line). Each
# prints when it ends; a CTLE run that ends FAIL stops make there.
test: setup
	@$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Run sign-off without make's flags: under `make -j` the flow bench's own make
# of the stock flow inherits the jobs and races its stages
signoff: extracted
	@echo "== signoff/pending (open items) =="; cat signoff/pending; echo
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/ctle.toml
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $(SIGNOFF_CFG)

# Design-time tables and generated files (committed where generated).
tables:
	$(PYTHON) model/gmid.py --out build/gmid

channel:
	$(PYTHON) channel/channel.py

# The equaliser's form fitted to the cells' AC responses (afe_ac) at each corner,
# on the channel: zeros, poles and figures beside the whole AFE's own.
equaliser:
	$(PYTHON) model/equaliser.py --corner tt
	$(PYTHON) model/equaliser.py --corner ss
	$(PYTHON) model/equaliser.py --corner ff
	$(PYTHON) model/equaliser.py --plot doc/plots/equaliser.png

rtl:
	$(MAKE) -C rtl harness

# The RTL bench's lane models: tests/cases/lane_model_tt.json from a tt `blocks`
# run, lane_model_ss_m40.json and lane_model_ss_105.json from a ss_hot one (its
# models at -40 and 105 C). signoff sim exits 1 when a row misses; the cases
# need only the runs' lane models, which --make-case and --make-ss-cases
# require from each run's own folder (a run empties the folder first)
BLOCKS_RUN = build/signoff/lilpamrx.sim.blocks/spec/blocks
rtl-case: extracted
	-signoff sim $(SIGNOFF_CFG) blocks --corner tt
	$(PYTHON) bench/rtl_bench.py --make-case $(BLOCKS_RUN)/tt/lane_model_tt.json
	-signoff sim $(SIGNOFF_CFG) blocks --corner ss_hot
	$(PYTHON) bench/rtl_bench.py --make-ss-cases $(BLOCKS_RUN)/ss_hot

# Crossed corners, outside CI: afe_temp, slicer_trim, dac_match and the
# clock-buffer and termination decks at ss -40 C and ff 105 C at 1.14 V, and
# with the passives crossed against the transistors; table in build/crossed/.
crossed:
	$(PYTHON) bench/crossed.py --jobs 2

# Long runs and margins, outside CI. Long: about 135 CPU-minutes, 70 of wall
# at two simulations at once (blocks at ss_hot and ff_cold, the tt lane at
# PHASE offsets -8, -4, 0, 4, 8, then the model's runs); results in
# build/long_runs/, plots into doc/plots/ (phase_scan.png, ser_longrun.png).
long-runs: extracted
	$(PYTHON) bench/long_runs.py --plots

# The slicer's trimmed offset over 300 mismatch samples a corner, outside CI:
# slicer_cal under signoff sim at tt, ss_hot and ff_cold, about 80 CPU-minutes
# and 12 minutes of wall a corner on 8 cores; the table goes to
# doc/slicer_offset_run.md (committed), each sample's log to build/offset_run/.
offset-run: extracted
	$(PYTHON) bench/offset_run.py

# The logic through the kit's stock OpenROAD flow (flow/), then timing, the
# kit's filler, DRC and LVS, as the flow bench runs them under sign-off: about
# 37 minutes of wall and 93 CPU-minutes on 4 threads (the flow 15, detailed
# routing 10 of them; the kit's DRC 21, its extra rules on one core; LVS 5
# beside it); it prints the flow rows' figures and draws
# doc/plots/flow_logic.png.
flow:
	$(PYTHON) bench/flow.py --plot

# The CTLE's layout (build/layout/ctle.gds; the kit's PCells through $PYTHON_EXE,
# default /opt/eda/bin/python3), its plot (doc/plots/ctle_layout.png, committed),
# and its own sign-off run; every sign-off run needs the GDS.
.PHONY: layout layout-plot signoff-ctle extracted
layout:
	$(PYTHON) layout/ctle.py

# The CTLE's compact extraction that the lane's benches simulate
# (build/layout/ctle_extracted.spice), from signoff's extraction of the GDS.
extracted: layout
	signoff extract signoff/ctle.toml ctle
	$(PYTHON) layout/ctle_extracted.py build/extracted/ctle.spice build/layout/ctle_extracted.spice

layout-plot:
	$(PYTHON) layout/ctle.py --png

signoff-ctle: layout
	signoff run signoff/ctle.toml

clean:
	rm -rf build
