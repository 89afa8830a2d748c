# lilpamrx logic: the lane harness (Verilator), lint and synthesis checks.
#   make harness    builds $(BUILD)/lane_harness (rx_datapath + tb/lane_harness.cpp)
#   make lint       verilator --lint-only -Wall with each module as the top
#   make synth      yosys: read_slang, synth -top rx_datapath, check, no latches, stat,
#                   and the flat netlist as JSON for the capture-plan test
#   make synth-top  yosys: synth -top rx_top, check, no latches, stat
# Outputs go to $(BUILD), outside the sources. Two build jobs at most; plain
# -O2, never -march=native. The harness build does not stop on lint warnings
# (-Wno-fatal), so that a changed module is still simulated; `lint` judges them.

BUILD     ?= ../build/rtl
VERILATOR ?= verilator
YOSYS     ?= yosys
JOBS      ?= 2

DATAPATH := rx_retime.sv rx_gray.sv rx_prbs.sv rx_datapath.sv
RTL      := $(DATAPATH) rx_offset_cal.sv rx_adapt.sv rx_seq.sv rx_regs.sv rx_top.sv
MODULES  := $(basename $(RTL))
BUILD_A := $(abspath $(BUILD))

.PHONY: harness lint synth synth-top clean

harness: $(BUILD)/lane_harness

$(BUILD)/lane_harness: $(DATAPATH) tb/lane_harness.cpp Makefile
	mkdir -p $(BUILD_A)/obj
	$(VERILATOR) --cc --exe --build -j $(JOBS) -Wno-fatal --top-module rx_datapath \
	  --Mdir $(BUILD_A)/obj -CFLAGS -O2 -o lane_harness \
	  $(abspath $(DATAPATH)) $(abspath tb/lane_harness.cpp)
	cp $(BUILD_A)/obj/lane_harness $@

lint:
	@set -e; for m in $(MODULES); do \
	  echo "verilator --lint-only -Wall --top-module $$m"; \
	  $(VERILATOR) --lint-only -Wall --top-module $$m $(RTL); \
	done

synth:
	mkdir -p $(BUILD_A)
	$(YOSYS) -q -l $(BUILD_A)/synth.log -p "read_slang $(DATAPATH) --top rx_datapath; \
	  synth -top rx_datapath; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_* t:\$$_SR_* t:\$$sr; \
	  tee -o $(BUILD_A)/synth_stat.txt stat; \
	  flatten; opt_clean; write_json $(BUILD_A)/rx_datapath_synth.json"
	@grep -E "^ +[0-9]+ +cells$$" $(BUILD_A)/synth_stat.txt

synth-top:
	mkdir -p $(BUILD_A)
	$(YOSYS) -q -l $(BUILD_A)/synth_top.log -p "read_slang $(RTL) --top rx_top; \
	  synth -top rx_top; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_* t:\$$_SR_* t:\$$sr; \
	  tee -o $(BUILD_A)/synth_top_stat.txt stat"
	@grep -E "^ +[0-9]+ +cells$$" $(BUILD_A)/synth_top_stat.txt

clean:
	rm -rf $(BUILD_A)/obj $(BUILD_A)/lane_harness $(BUILD_A)/synth.log $(BUILD_A)/synth_stat.txt \
	  $(BUILD_A)/rx_datapath_synth.json $(BUILD_A)/synth_top.log $(BUILD_A)/synth_top_stat.txt
