# nosh-watch logic: Icarus benches and the .vvp that ngspice's d_cosim loads.
#   make sim                      both benches (exit non-zero on a failure)
#   make cosim [BUILD=dir]        $(BUILD)/nosh_counter_cosim.vvp for d_cosim (default ../build/rtl)
#   make smoke [BUILD=dir]        benches/cosim_smoke.sp with $ROOT filled in, run from $(BUILD)
#   make clean
# Run from this folder. Icarus and ngspice from PATH (/usr/local/bin).

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
BUILD    ?= ../build/rtl
ROOT     := $(abspath ..)

IVFLAGS  := -g2012 -Wall
RTL      := nosh_counter.sv
TOP      := nosh_counter_cosim

.PHONY: sim cosim smoke clean

sim: $(BUILD)/tb_nosh_counter.vvp $(BUILD)/tb_nosh_counter_reset.vvp
	$(VVP) -n $(BUILD)/tb_nosh_counter.vvp
	$(VVP) -n $(BUILD)/tb_nosh_counter_reset.vvp

$(BUILD)/tb_%.vvp: tb/tb_%.sv $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_$* -o $@ $(RTL) $<

# d_cosim (simulation="ivlng") runs the one top-level module of this file: its inputs in
# port order, then its outputs, vectors MSB first. The wrapper delays the inputs by 1 ps
# (see nosh_counter_cosim.sv).
cosim: $(BUILD)/$(TOP).vvp

$(BUILD)/$(TOP).vvp: $(TOP).sv $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s $(TOP) -o $@ $(TOP).sv $(RTL)

smoke: $(BUILD)/$(TOP).vvp
	sed 's|\$$ROOT|$(ROOT)|g' ../benches/cosim_smoke.sp > $(BUILD)/cosim_smoke.sp
	cd $(BUILD) && $(NGSPICE) -b cosim_smoke.sp

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/tb_nosh_counter.vvp $(BUILD)/tb_nosh_counter_reset.vvp \
	      $(BUILD)/$(TOP).vvp $(BUILD)/cosim_smoke.sp
