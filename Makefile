LEAVES := wc_core wc_replica wc_ea wc_out wc_bias
DRAWN := wc_core wc_replica wc_out
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem needs a .xschem folder in HOME, and several runs at once need the undo buffer in memory
XSCHEM = mkdir -p "$(HOME)/.xschem" && xschem -n -s -q -x --rcfile $(XSCHEMRC)
XSCHEM_TCL = set undo_type memory; set top_is_subckt 1

.PHONY: all netlist layout layout-png schematics test check signoff clean crossings levelshift mismatch corner-yield delay-sweep delay-model window-cm extracted-compare model-records power-down noise plots
.DELETE_ON_ERROR:

# every configuration simulates the drawn blocks extracted from build/gds
all: netlist layout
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

# each script places the kit's devices and draws its own wiring; magic writes into build/gds only
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds && rm -f $@ build/gds/$*.mag
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/gds/$*.log; exit 1; }

# the layout images in doc/: KLayout renders the built GDS, matplotlib draws title and axes
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	for block in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/$$block.gds build/layout-png/$$block.png && \
	  $(PYTHON) scripts/layout_figure.py build/layout-png/$$block.png doc/layout_$$block.png || exit 1; \
	done

test: netlist
	$(PYTHON) -m unittest discover -s tests -t . -v

# the drawn blocks' configurations are short, so they run on one core each beside the window run
signoff: netlist layout
	@status=0; \
	for config in $(filter-out signoff/window.toml,$(CONFIGS)); do \
	  signoff run -j 1 $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	signoff run signoff/window.toml > build/signoff-window.log 2>&1; \
	wait; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build

# runs kept outside CI; each writes its table into doc/ from the run folders under RUNS
RUNS ?= build/runs
CROSSINGS := ss_cold_high_vdd ff_cold_high_vdd ff_hot_low_vdd sf_cold sf_hot fs_cold ss_hot_low_passives ff_hot_high_passives
SHORT_BENCHES := threshold symmetric delay loop startup supply headroom
MISMATCH_SAMPLES ?= 200
SKEW_SAMPLES ?= 50
SKEW_CORNER ?= sf_typical
WINDOW_CM_CORNER ?= ss_cold
CORNERS := tt ss_cold ss_hot fs_hot ff_hot
space := $(empty) $(empty)
comma := ,
WINDOW_OFFSETS := -0.3 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3

# signoff drops a row from values.csv at every point of a call when one run of it fails, so
# each crossing and each point of the window sweeps is a call of its own
POINT = xargs -P 2 -n 4 sh -c 'signoff sim -j 1 --samples 0 signoff/window.toml threshold --corner $$0 \
  --at vcm=$$1 --at window_offset=$$2 --out $$3 > $$3.log 2>&1; echo "$$0 vcm=$$1 window_offset=$$2: exit $$?"'

# the target fails when a row misses, after the table is written
crossings: netlist layout
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim -j 2 --samples 0 runs/corners.toml $(SHORT_BENCHES) --corner $$corner --out $(RUNS)/crossings/$$corner || status=1; \
	done; \
	$(PYTHON) scripts/run_tables.py crossings crossings $(CROSSINGS:%=$(RUNS)/crossings/%) && exit $$status

# the follower loops on both views at the locked corners and at ff, 1.98 V, -40 C, where they cross
# over highest; the target fails when a row misses, after the table is written
levelshift: netlist layout
	@status=0; \
	signoff sim -j 6 --samples 0 runs/corners.toml levelshift levelshift_schematic --corner $(subst $(space),$(comma),$(CORNERS)),ff_cold_high_vdd --out $(RUNS)/levelshift || status=1; \
	$(PYTHON) scripts/run_tables.py levelshift levelshift $(RUNS)/levelshift && exit $$status

# runs that other targets read, made where missing; a missed row is the table's business, so only a
# run that wrote no figure fails here
RUN_VALUES = spec/values.csv
define MAKE_RUN
$(MAKE) --no-print-directory netlist layout
-$(1)
@test -s $@ || { echo "$@ was not written: the run failed, see its folder" >&2; exit 1; }
endef

# at most three cores, because the samples run for about 20 minutes
MISMATCH_TT = signoff sim -j 3 runs/corners.toml threshold --corner tt --samples $(MISMATCH_SAMPLES) --out $(RUNS)/mismatch_tt
mismatch: netlist layout
	@status=0; \
	$(MISMATCH_TT) || status=1; \
	signoff sim -j 3 runs/corners.toml threshold --corner $(SKEW_CORNER) --samples $(SKEW_SAMPLES) --out $(RUNS)/mismatch_skew || status=1; \
	$(PYTHON) scripts/run_tables.py mismatch mismatch $(RUNS)/mismatch_tt $(RUNS)/mismatch_skew && exit $$status

# the nominal thresholds at each corner spread by the largest sigma of the skewed mismatch runs; a
# sample outside the limits is the result here, and a run that wrote no sample fails the table
YIELD_SKEWS := sf_cold
YIELD_CORNERS := $(CORNERS) sf_cold sf_hot fs_cold
corner-yield: netlist layout
	-signoff sim -j 3 --samples 0 runs/corners.toml threshold --corner $(subst $(space),$(comma),$(YIELD_CORNERS)) --out $(RUNS)/yield_nominal
	-for corner in $(YIELD_SKEWS); do \
	  signoff sim -j 3 runs/corners.toml threshold --corner $$corner --samples $(SKEW_SAMPLES) --out $(RUNS)/yield_$$corner; \
	done
	$(PYTHON) scripts/run_tables.py corner-yield corner-yield $(RUNS)/yield_nominal $(YIELD_SKEWS:%=$(RUNS)/yield_%)

# the delay rows hold at 50 mV only, so their verdicts at other overdrives are not the target's
DELAY_SWEEP = signoff sim -j 2 --samples 0 signoff/window.toml delay --corner tt,fs_hot --at overdrive=0.01,0.02,0.05,0.1,0.2 --out $(RUNS)/delay_sweep
delay-sweep: netlist layout
	-$(DELAY_SWEEP)
	$(PYTHON) scripts/run_tables.py delay-sweep delay-sweep $(RUNS)/delay_sweep

# made only where missing, for the targets that read them; the targets above always run again
$(RUNS)/mismatch_tt/$(RUN_VALUES):
	$(call MAKE_RUN,$(MISMATCH_TT))

$(RUNS)/delay_sweep/$(RUN_VALUES):
	$(call MAKE_RUN,$(DELAY_SWEEP))

# the delay model fitted to the sweep, with its table and doc/delay_overdrive.png
delay-model: $(RUNS)/delay_sweep/$(RUN_VALUES)
	$(PYTHON) scripts/run_tables.py delay-model delay-sweep $(RUNS)/delay_sweep
	$(PYTHON) scripts/plot_delay.py $(RUNS)/delay_sweep doc/delay_overdrive.png

# the window held at 1.1 V at every locked corner, then its offset from INN swept at the worst
# one; thresholds outside their limits are the result here, not a failure of the target
window-cm: netlist layout
	@rm -rf $(RUNS)/window_cm && mkdir -p $(RUNS)/window_cm
	@for corner in $(CORNERS); do for vcm in 1.0 1.1 1.2 1.3; do \
	  offset=$$($(PYTHON) -c "print(round(1.1 - $$vcm, 3))"); echo $$corner $$vcm $$offset $(RUNS)/window_cm/$${corner}_vcm_$${vcm}_offset_$$offset; \
	done; done | $(POINT)
	@for vcm in 1.0 1.1 1.3; do for offset in $(WINDOW_OFFSETS); do \
	  folder=$(RUNS)/window_cm/$(WINDOW_CM_CORNER)_vcm_$${vcm}_offset_$$offset; \
	  [ -d $$folder ] || echo $(WINDOW_CM_CORNER) $$vcm $$offset $$folder; \
	done; done | $(POINT)
	$(PYTHON) scripts/run_tables.py window-cm window-cm $(RUNS)/window_cm/*/

# the rows that the drawn blocks move, on the schematic, with the three blocks extracted, and with each alone
COMPARED := threshold tempco delay loop startup
ALONE := threshold delay
ALONE_CORNERS := tt,ss_hot,fs_hot
extracted-compare: netlist layout
	@status=0; \
	signoff sim -j 3 --samples 0 signoff/window.toml $(COMPARED) --corner $(subst $(space),$(comma),$(CORNERS)) --schematic --out $(RUNS)/compare_schematic || status=1; \
	signoff sim -j 3 --samples 0 signoff/window.toml $(COMPARED) --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RUNS)/compare_extracted || status=1; \
	for block in $(DRAWN:wc_%=%); do \
	  others=$$(for other in $(DRAWN:wc_%=%); do [ $$other = $$block ] || printf -- '-D %s_layout= ' $$other; done); \
	  signoff sim -j 3 --samples 0 signoff/window.toml $(ALONE) --corner $(ALONE_CORNERS) $$others --out $(RUNS)/compare_$$block || status=1; \
	done; \
	$(PYTHON) scripts/run_tables.py extracted extracted-compare $(RUNS)/compare_schematic $(RUNS)/compare_extracted \
	  $(DRAWN:wc_%=$(RUNS)/compare_%) && exit $$status

# the threshold model alone in fine temperature steps and over the common mode, the model testbench at a
# few temperatures against the transistors, and the yield that the mismatch run's spread implies (which
# makes the mismatch run at tt first where it is missing)
MODEL_TEMPERATURES := $(shell seq -s, -40 5 125)
MODEL_CHECKED := -40,0,50,85,125
MODEL_CM := 1.0,1.05,1.1,1.15,1.2,1.25,1.3
model-records: netlist layout $(RUNS)/mismatch_tt/$(RUN_VALUES)
	@status=0; \
	signoff sim -j 2 --samples 0 runs/records.toml model_only --corner tt --at temp=$(MODEL_TEMPERATURES) --out $(RUNS)/model_temperature || status=1; \
	signoff sim -j 2 --samples 0 signoff/window.toml model --corner tt --at temp=$(MODEL_CHECKED) --out $(RUNS)/model_temperature_check || status=1; \
	signoff sim -j 2 --samples 0 runs/records.toml model_only --corner $(subst $(space),$(comma),$(CORNERS)) --at vcm=$(MODEL_CM) --out $(RUNS)/model_cm || status=1; \
	$(PYTHON) scripts/run_tables.py model-temperature model-records $(RUNS)/model_temperature $(RUNS)/model_temperature_check && \
	$(PYTHON) scripts/plots.py temperature $(RUNS)/model_temperature $(RUNS)/model_temperature_check && \
	$(PYTHON) scripts/run_tables.py model-cm model-records $(RUNS)/model_cm && \
	$(PYTHON) scripts/run_tables.py yield mismatch $(RUNS)/mismatch_tt && exit $$status

# supply current in band and in power-down, with IBIAS at 10 uA and absent, at every locked corner; the
# supply row holds at tt only, so its verdicts at the other corners are not the target's
power-down: netlist layout
	-signoff sim -j 2 --samples 0 signoff/window.toml supply --corner $(subst $(space),$(comma),$(CORNERS)) --at bias_current=10u,0 --out $(RUNS)/power_down
	$(PYTHON) scripts/run_tables.py power-down power-down $(RUNS)/power_down

# input-referred noise at both thresholds, an estimate from .noise with the drawn blocks extracted
noise: netlist layout
	@status=0; \
	signoff sim -j 2 --samples 0 runs/records.toml noise --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RUNS)/noise || status=1; \
	$(PYTHON) scripts/run_tables.py noise noise $(RUNS)/noise && exit $$status

# the datasheet curves in doc/; a threshold outside its limits is drawn, and a figure that is missing fails the plot
PLOT_COMMON_MODES := 1.0 1.1 1.2 1.3
plots: netlist layout
	@rm -rf $(RUNS)/plots && mkdir -p $(RUNS)/plots/cm
	-signoff sim -j 2 --samples 0 signoff/window.toml startup --corner tt --out $(RUNS)/plots/startup
	-signoff sim -j 2 --samples 0 signoff/window.toml threshold --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RUNS)/plots/corners
	@for corner in $(CORNERS); do for vcm in $(PLOT_COMMON_MODES); do \
	  echo $$corner $$vcm 0 $(RUNS)/plots/cm/$${corner}_vcm_$${vcm}_offset_0; \
	done; done | $(POINT)
	$(PYTHON) scripts/plots.py startup $(RUNS)/plots/startup
	$(PYTHON) scripts/plots.py corners $(RUNS)/plots/corners
	$(PYTHON) scripts/plots.py cm $(RUNS)/plots/cm/*/
