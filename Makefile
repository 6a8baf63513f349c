# nosh-watch: build and check.
#   make test       what CI runs: netlists, layout, RTL, the nosh/ tests, then signoff run on both configurations
#   make demo       the core at typical: the E0 trim and fit (e0 bench at tt)
#   make crossings  the blocks' shortest benches at the crossings of the ranges (not in CI)
.PHONY: all netlist rtl opguess layout pytest signoff test demo char_thermo supply_sens crossings layout_png clean
all: netlist rtl opguess

netlist:
	$(MAKE) -C xschem netlist

rtl:
	$(MAKE) -C rtl cosim
	$(MAKE) -C rtl sim

# the drawn core: one GDS a leaf in build/layout (never committed); CELLS=nosh_thermo draws one
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYLOG  = build/layout/magic_$(subst $(eval) ,_,$(or $(CELLS),all)).log
layout:
	mkdir -p build/layout
	CELLS="$(CELLS)" LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/nosh_core.tcl \
	  > $(LAYLOG) 2>&1 </dev/null || { tail -20 $(LAYLOG); exit 1; }
	@for c in $(or $(CELLS),nosh_thermo nosh_mirror nosh_divider); do test -s build/layout/$$c.gds || { echo "no GDS for $$c"; exit 1; }; done

# doc/nosh_core_layout.png from the drawn leaves (KLayout's Python module, $PYTHON_EXE)
layout_png: layout
	$(or $(PYTHON_EXE),python3) doc/plot_layout.py

# the typical operating point as a .nodeset guess for the mismatch bench (design notes N4)
opguess: netlist
	PYTHONPATH=. python3 benches/op_guess.py

pytest:
	python3 -m pytest -q tests

signoff: netlist rtl opguess layout
	@echo "== signoff/pending (not met or not built; printed, not skipped)"; cat signoff/pending
	signoff run signoff/nosh_watch.toml
	signoff run signoff/nosh_core.toml

test: netlist rtl pytest signoff

demo: netlist
	signoff sim signoff/nosh_watch.toml e0 --corner tt

char_thermo: netlist
	signoff sim signoff/nosh_watch.toml char_thermo --corner slow
	signoff sim signoff/nosh_watch.toml char_thermo --corner fast

# supply sensitivity of I_OUT, f and the rate at typical (review RV5)
supply_sens: netlist layout opguess
	signoff sim signoff/nosh_watch.toml supply_sens --corner tt --out build/signoff/supply_sens

# each block's shortest bench once at the crossings of the ranges (benches/crossings/crossings.toml; review RV2),
# and the window count's range at fast, 70 C, 1.08 V (RV3); figures, failures too, in doc/design-notes.md
CROSSINGS := slow_hv,fast_lv,ffmos_wcs,ssmos_bcs
crossings: netlist layout opguess
	-signoff sim benches/crossings/crossings.toml e0 stab osc --corner $(CROSSINGS) -j 3 \
	  --out build/signoff/crossings 2>&1 | tee build/crossings.log
	-signoff sim benches/crossings/crossings.toml count_range --corner fast_lv \
	  --out build/signoff/count_range 2>&1 | tee build/count_range.log

clean:
	rm -rf build
