# nosh-watch: build and check.
#   make test    what CI runs: netlists, RTL, the nosh/ tests, then signoff run on signoff/nosh_watch.toml
#   make demo    the core at typical: the E0 trim and fit (e0 bench at tt)
.PHONY: all netlist rtl opguess layout pytest signoff test demo char_thermo clean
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

clean:
	rm -rf build
