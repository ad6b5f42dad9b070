LEAVES := wc_core wc_replica wc_ea wc_out wc_bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem needs a .xschem folder in HOME, and several runs at once need the undo buffer in memory
XSCHEM = mkdir -p "$(HOME)/.xschem" && xschem -n -s -q -x --rcfile $(XSCHEMRC)
XSCHEM_TCL = set undo_type memory; set top_is_subckt 1

.PHONY: all netlist schematics test check signoff clean
.DELETE_ON_ERROR:

all: netlist
	signoff sim signoff/window.toml threshold delay function --corner tt --samples 0

schematics: $(LEAVES:%=xschem/%.sch)

netlist: $(LEAVES:%=build/xschem/%.spice) $(LEAVES:%=build/lvs/%.spice)

xschem/%.sch: xschem/%.devices scripts/schematic.py
	$(PYTHON) scripts/schematic.py $<

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	$(XSCHEM) -o build/xschem --tcl '$(XSCHEM_TCL)' $<
	@test -s $@

# without the estimated wire loads, for LVS once a block is drawn
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs
	$(XSCHEM) -o build/lvs --tcl '$(XSCHEM_TCL); set lvs_ignore 1' $<
	@test -s $@

test: netlist
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
