# ----------------------------------------------------------------------------
# Makefile: nosh-watch build, checks and design runs
# ----------------------------------------------------------------------------
#   make test       what CI runs: netlists, layout, RTL, the nosh/ tests, then signoff run on every configuration
#   make demo       the core at typical: the E0 trim and fit (e0 bench at tt)
#   make crossings  the blocks' shortest benches at the crossings of the ranges (not in CI)
.PHONY: all netlist rtl opguess layout pytest signoff test demo char_thermo supply_sens iref_tc off_leakage crossings layout_png plots datasheet ring model model_smoke logic flow clean wirecap
all: netlist rtl opguess

netlist:
	$(MAKE) -C xschem netlist

rtl:
	$(MAKE) -C rtl cosim
	$(MAKE) -C rtl sim

# the drawn leaves: one GDS a leaf in build/layout (never committed); CELLS=nosh_thermo draws one. Magic writes rppd
# without EXTBlock: layout/add_extblock.py adds it (KLayout's Python module).
LEAVES  := nosh_thermo nosh_mirror nosh_divider nosh_ladder nosh_cco
# the analog part joined (layout/nosh_analog.tcl): a second Magic run draws the leaves again, then the joined cell,
# and writes the joined cell's GDS alone
JOINED  := nosh_analog
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYLOG  = build/layout/magic_$(subst $(eval) ,_,$(or $(CELLS),all)).log
layout:
	mkdir -p build/layout
	CELLS="$(or $(CELLS),$(LEAVES))" LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/nosh_leaves.tcl \
	  > $(LAYLOG) 2>&1 </dev/null || { tail -20 $(LAYLOG); exit 1; }
	$(if $(CELLS),,CELLS="$(LEAVES) $(JOINED)" WRITE="$(JOINED)" LAYOUT_OUT=build/layout magic -dnull -noconsole \
	  -rcfile $(MAGICRC) layout/nosh_leaves.tcl > build/layout/magic_joined.log 2>&1 </dev/null || \
	  { tail -20 build/layout/magic_joined.log; exit 1; })
	@for c in $(or $(CELLS),$(LEAVES) $(JOINED)); do test -s build/layout/$$c.gds || { echo "no GDS for $$c"; exit 1; }; done
	$(or $(PYTHON_EXE),python3) layout/add_extblock.py $(foreach c,$(or $(CELLS),$(LEAVES) $(JOINED)),build/layout/$(c).gds)

# the layout pictures in doc/ (the drawn leaves and the joined analog part; KLayout's Python module, $PYTHON_EXE)
layout_png: layout
	$(or $(PYTHON_EXE),python3) doc/plot_layout.py

# the datasheet's plots and figure tables from a sign-off run's folder (RUN; LABEL names the run in the docs)
RUN   ?= build/signoff/nosh_watch
LABEL ?=
plots:
	python3 -m pip install --quiet matplotlib
	python3 doc/plots.py --run $(RUN) $(if $(LABEL),--label "$(LABEL)")

# rewrites the generated blocks of doc/datasheet.md and README.md (ONLY="supply off_leakage": those blocks alone, from
# a folder that holds their benches' runs, with LABEL naming the runs)
ONLY  ?=
datasheet:
	python3 doc/datasheet_tables.py --run $(RUN) $(if $(LABEL),--label "$(LABEL)") $(if $(ONLY),--only $(ONLY))

# the typical operating point as a .nodeset guess for the mismatch bench (design notes N4)
opguess: netlist
	PYTHONPATH=. python3 benches/op_guess.py

pytest:
	python3 -m pytest -q tests

# Every configuration in signoff/, run whole: nosh_watch in front; beside it the drawn leaves' own (nosh_core, then
# nosh_ladder, then nosh_cco, on two cores) and the joined cell's (nosh_analog, three corners side by side). Their
# logs are printed after nosh_watch's; the target fails when any run fails (review RV11, design notes "CI time").
SIDE_CONFIGS := nosh_core nosh_ladder nosh_cco
signoff: netlist rtl opguess layout
	@echo "== signoff/pending (not met or not built; printed, not skipped)"; cat signoff/pending
	@mkdir -p build
	{ rc=0; for c in $(SIDE_CONFIGS); do signoff run signoff/$$c.toml -j 2 > build/signoff_$$c.log 2>&1 || rc=1; done; \
	  exit $$rc; } & side=$$!; \
	  signoff run signoff/nosh_analog.toml -j 3 > build/signoff_nosh_analog.log 2>&1 & joined=$$!; \
	  signoff run signoff/nosh_watch.toml; watch=$$?; \
	  wait $$side; siderc=$$?; wait $$joined; joinedrc=$$?; \
	  for c in $(SIDE_CONFIGS) nosh_analog; do echo "== signoff run signoff/$$c.toml"; cat build/signoff_$$c.log; done; \
	  echo "exit: nosh_watch $$watch, $(SIDE_CONFIGS) $$siderc, nosh_analog $$joinedrc"; \
	  test $$watch -eq 0 && test $$siderc -eq 0 && test $$joinedrc -eq 0

test: netlist rtl pytest signoff

# A bench of signoff/nosh_watch.toml that simulates a leaf needs the netlists, the drawn leaves (their layout keys)
# and the typical op guess of the sweeps (review RV12).
BENCH_DEPS := netlist layout opguess

demo: $(BENCH_DEPS)
	signoff sim signoff/nosh_watch.toml e0 --corner tt

# a plain deck of kit devices alone: the netlists only
char_thermo: netlist
	signoff sim signoff/nosh_watch.toml char_thermo --corner slow
	signoff sim signoff/nosh_watch.toml char_thermo --corner fast

# E0 and I_OUT over the supply at the 0.05 and 0.15 eV codes trimmed at each corner, f at 25 C (review RV5, RR1,
# architecture 8.2 step 1); each corner in its own folder
supply_sens: $(BENCH_DEPS)
	for c in tt slow fast; do signoff sim signoff/nosh_watch.toml supply_sens --corner $$c -j 2 \
	  --out build/signoff/supply_sens_$$c || exit 1; done

# E0 against I_REF's temperature coefficient at typical, -300, 0, +300 ppm/K at the 0.05 and 0.15 eV codes (RV10)
iref_tc: $(BENCH_DEPS)
	signoff sim signoff/nosh_watch.toml iref_tc --corner tt -j 2 --out build/signoff/iref_tc

# the summed off-state leakage into the I_OUT, I_D2 and ring nodes at 70 C, tt and fast (row off_leakage, RV13)
off_leakage: $(BENCH_DEPS)
	for c in tt fast; do signoff sim signoff/nosh_watch.toml off_leakage --corner $$c -j 2 --out build/signoff/off_leakage_$$c || exit 1; done

# each block's shortest bench once at the crossings of the ranges (benches/crossings/crossings.toml; review RV2),
# and the window count's range at fast, 70 C, 1.08 V (RV3); figures, failures too, in doc/design-notes.md
CROSSINGS := slow_hv,fast_lv,ffmos_wcs,ssmos_bcs
crossings: $(BENCH_DEPS)
	-signoff sim benches/crossings/crossings.toml e0 stab osc --corner $(CROSSINGS) -j 3 \
	  --out build/signoff/crossings 2>&1 | tee build/crossings.log
	-signoff sim benches/crossings/crossings.toml count_range --corner fast_lv \
	  --out build/signoff/count_range 2>&1 | tee build/count_range.log

# the ring alone: f / I_OUT at the five fit temperatures, one corner at a time (design bench ring, R3)
ring: $(BENCH_DEPS)
	for c in tt slow fast; do signoff sim signoff/nosh_watch.toml ring --corner $$c --out build/signoff/ring_$$c || exit 1; done

# the model's rows (bench model) one corner at a time, outside signoff run
model: $(BENCH_DEPS)
	for c in tt slow fast; do signoff sim signoff/nosh_watch.toml model --corner $$c --out build/signoff/model_$$c || exit 1; done

# the model's smoke bench against known answers, in Icarus and in Verilator (also run by make pytest)
model_smoke:
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/tb_nosh_afe.vvp model/nosh_afe.sv model/tb/tb_nosh_afe.sv
	vvp -n build/model/tb_nosh_afe.vvp +nosh_afe_params=tests/cases/nosh_afe_synthetic.params
	verilator --binary --timing -Wall -Wno-fatal -j 1 --Mdir build/model/vl --top-module tb_nosh_afe -o vtb \
	  model/nosh_afe.sv model/tb/tb_nosh_afe.sv > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	build/model/vl/vtb +nosh_afe_params=tests/cases/nosh_afe_synthetic.params

# the logic bench (model parameters at typical, tb_nosh_logic in Icarus and Verilator, reset test)
logic: $(BENCH_DEPS)
	signoff sim signoff/nosh_watch.toml logic --corner tt --out build/signoff/logic

# nosh_logic through the stock OpenROAD flow (flow/run.sh, work folder under the run's folder), slack and violations;
# the RTL and the stock flow alone, so no analog build
flow:
	signoff sim signoff/nosh_watch.toml flow --corner tt --out build/signoff/flow

clean:
	rm -rf build

# the joined cell's wire capacitance on each net between leaves, against the leaves' own (nosh/wirecap.py); the wire
# loads of spice/nosh_core.spice and spice/nosh_watch.spice are set from it
wirecap: netlist layout
	signoff extract signoff/nosh_analog.toml nosh_analog
	signoff extract signoff/nosh_core.toml nosh_thermo nosh_mirror nosh_divider nosh_ladder
	signoff extract signoff/nosh_cco.toml nosh_cco
	python3 -m nosh.wirecap
