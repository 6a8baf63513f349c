# ----------------------------------------------------------------------------
# xschem/Makefile: netlists the five leaf schematics with xschem
# ----------------------------------------------------------------------------
#   make -C xschem netlist   build/xschem/nosh_<leaf>.spice, one .subckt each

PDK_ROOT ?= /opt/pdk
KIT      := ihp-sg13g2
KIT_RC   := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
ROOT     := $(abspath $(CURDIR)/..)
BUILD    := $(ROOT)/build/xschem
LEAVES   := nosh_mirror nosh_ladder nosh_thermo nosh_divider nosh_cco
NETLISTS := $(LEAVES:%=$(BUILD)/%.spice)

# xschem keeps its state in $HOME/.xschem; with no HOME it gets one in the build folder. The kit's
# xschemrc reads PDK as the kit's variant: it runs without one, so that it takes $(KIT).
XHOME    := $(if $(HOME),$(HOME),$(BUILD)/home)

# Top level as a .subckt whose ports follow the leaf's symbol; spiceprefix gives the kit's X calls.
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1

# xschem runs started together can trip over each other's state: one at a time.
.NOTPARALLEL:
.PHONY: netlist clean
.DELETE_ON_ERROR:

netlist: $(NETLISTS)

$(BUILD)/%.spice: %.sch %.sym | $(BUILD)
	@test -f "$(KIT_RC)" || { echo "no kit xschemrc at $(KIT_RC) (set PDK_ROOT)"; exit 1; }
	@mkdir -p "$(XHOME)/.xschem"
	cd "$(BUILD)" && env -u PDK HOME="$(XHOME)" PDK_ROOT="$(PDK_ROOT)" xschem -n -s -q -x --tcl '$(XSCHEM_TCL)' --rcfile "$(KIT_RC)" \
	  -o "$(BUILD)" -N $*.spice "$(CURDIR)/$*.sch" > "$(BUILD)/$*.log" 2>&1
	@rmdir "$(BUILD)/simulations" 2>/dev/null || true
	@if grep -iE 'error|not found|cannot|warning' "$(BUILD)/$*.log"; then \
	  echo "xschem complained while netlisting $*.sch (see $(BUILD)/$*.log)"; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }
	@echo "$@: $$(grep -c '^X' $@) devices"

$(BUILD):
	mkdir -p $@

clean:
	rm -rf "$(BUILD)"
