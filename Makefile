# nosh-watch: build and check.
#   make test    what CI runs: netlists, RTL, the nosh/ tests, then signoff run on signoff/nosh_watch.toml
#   make demo    the core at typical: the E0 trim and fit (e0 bench at tt)
.PHONY: all netlist rtl opguess pytest signoff test demo char_thermo clean
all: netlist rtl opguess

netlist:
	$(MAKE) -C xschem netlist

rtl:
	$(MAKE) -C rtl cosim
	$(MAKE) -C rtl sim

# the typical operating point as a .nodeset guess for the mismatch bench (design notes N4)
opguess: netlist
	PYTHONPATH=. python3 benches/op_guess.py

pytest:
	python3 -m pytest -q tests

signoff: netlist rtl opguess
	@echo "== signoff/pending (not met or not built; printed, not skipped)"; cat signoff/pending
	signoff run signoff/nosh_watch.toml

test: netlist rtl pytest signoff

demo: netlist
	signoff sim signoff/nosh_watch.toml e0 --corner tt

char_thermo: netlist
	signoff sim signoff/nosh_watch.toml char_thermo --corner slow
	signoff sim signoff/nosh_watch.toml char_thermo --corner fast

clean:
	rm -rf build
