# ----------------------------------------------------------------------------
# rtl/Makefile: logic benches, lint, synthesis count, the d_cosim build
# ----------------------------------------------------------------------------
#   make sim                      counter benches, logic reset test, lint (exit non-zero on a failure)
#   make logic PARAMS=f           tb_nosh_logic in Icarus around the model (f from nosh.model_params)
#   make logic_vl PARAMS=f        the same bench in Verilator (--binary --timing)
#   make synth                    Yosys generic cell count of nosh_logic
#   make cosim | smoke [BUILD=dir]  d_cosim's .vvp / the ngspice smoke deck (default ../build/rtl)
# Run from this folder.

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
BUILD    ?= ../build/rtl
ROOT     := $(abspath ..)
CODES    := $(shell sed -n 's/^\.param \(code_0[01]5\)=\([0-9]*\)/+\1=\2/p' ../spice/nosh_codes.spice)

IVFLAGS  := -g2012 -Wall
RTL      := nosh_counter.sv
LOGIC    := nosh_counter.sv nosh_accum.sv nosh_logic.sv
MODEL    := ../model/nosh_afe.sv
TOP      := nosh_counter_cosim

.PHONY: sim lint logic logic_vl synth cosim smoke clean

sim: $(BUILD)/tb_nosh_counter.vvp $(BUILD)/tb_nosh_counter_reset.vvp $(BUILD)/tb_nosh_logic_reset.vvp lint
	$(VVP) -n $(BUILD)/tb_nosh_counter.vvp
	$(VVP) -n $(BUILD)/tb_nosh_counter_reset.vvp
	$(VVP) -n $(BUILD)/tb_nosh_logic_reset.vvp

lint:
	verilator --lint-only -Wall --top-module nosh_logic $(LOGIC)

$(BUILD)/tb_nosh_counter.vvp: tb/tb_nosh_counter.sv $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_nosh_counter -o $@ $(RTL) $<

$(BUILD)/tb_nosh_counter_reset.vvp: tb/tb_nosh_counter_reset.sv $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_nosh_counter_reset -o $@ $(RTL) $<

$(BUILD)/tb_nosh_logic_reset.vvp: tb/tb_nosh_logic_reset.sv $(LOGIC) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_nosh_logic_reset -o $@ $(LOGIC) $<

$(BUILD)/tb_nosh_logic.vvp: tb/tb_nosh_logic.sv $(LOGIC) $(MODEL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_nosh_logic -o $@ $(LOGIC) $(MODEL) $<

logic: $(BUILD)/tb_nosh_logic.vvp
	@test -s "$(PARAMS)" || { echo "PARAMS=file from nosh.model_params is needed"; exit 1; }
	$(VVP) -n $< +nosh_afe_params=$(abspath $(PARAMS)) $(CODES)

logic_vl: | $(BUILD)
	@test -s "$(PARAMS)" || { echo "PARAMS=file from nosh.model_params is needed"; exit 1; }
	verilator --binary --timing -Wno-fatal -j 2 --Mdir $(BUILD)/vl --top-module tb_nosh_logic -o tb_vl \
	  $(LOGIC) $(MODEL) tb/tb_nosh_logic.sv > $(BUILD)/verilator.log 2>&1 || { tail -20 $(BUILD)/verilator.log; exit 1; }
	$(BUILD)/vl/tb_vl +nosh_afe_params=$(abspath $(PARAMS)) $(CODES)

synth: | $(BUILD)
	yosys -p 'read_slang $(LOGIC) --top nosh_logic; synth -top nosh_logic; stat' > $(BUILD)/yosys.log 2>&1
	@grep -m1 -E '^ +[0-9]+ +cells$$' $(BUILD)/yosys.log

# d_cosim (simulation="ivlng") runs the one top-level module of this file: its inputs in
# port order, then its outputs, vectors MSB first. The wrapper delays the inputs by 1 ps.
cosim: $(BUILD)/$(TOP).vvp

$(BUILD)/$(TOP).vvp: $(TOP).sv $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s $(TOP) -o $@ $(TOP).sv $(RTL)

smoke: $(BUILD)/$(TOP).vvp
	sed 's|\$$ROOT|$(ROOT)|g' ../benches/cosim_smoke.sp > $(BUILD)/cosim_smoke.sp
	cd $(BUILD) && $(NGSPICE) -b cosim_smoke.sp

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)/tb_*.vvp $(BUILD)/$(TOP).vvp $(BUILD)/cosim_smoke.sp $(BUILD)/vl $(BUILD)/yosys.log
