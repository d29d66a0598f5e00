# Dincap views, benches and checks

CELLS := dincap_input dincap_ref dincap_gain dincap_follower dincap_switches dincap_decap
CONFIG := signoff/dincap.toml
CONFIGS := signoff/dincap.toml signoff/dincap_core.toml signoff/dincap_margins.toml signoff/dincap_crossings.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := dincap_ref dincap_gain dincap_follower dincap_switches dincap_decap
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CTRL := build/ctrl/dincap_ctrl.spice
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON_EXE ?= python3
export PDK := ihp-sg13g2

.PHONY: all views ctrl flow layout rules check signoff test plots compare crossings model-lfsr model-sweep clean

# The benches simulate the drawn core, so its layouts come first
all: views layout
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) lfsr --corner tt

views: $(NETLISTS) $(CTRL)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.sh
	bash xschem/netlist.sh $*

# Control logic in kit cells, simulated as transistors by the enable bench
ctrl: $(CTRL)

$(CTRL): rtl/dincap_ctrl.sv rtl/synth.tcl ctrl/netlist.py
	mkdir -p build/ctrl
	CTRL_OUT=build/ctrl yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl > /dev/null || { tail -20 build/ctrl/synth.log; exit 1; }
	python3 ctrl/netlist.py build/ctrl/dincap_ctrl.json $(CELL_SPICE) $@

# Stock OpenROAD flow for the control logic, under build/flow
flow:
	bash flow/run.sh

layout: $(LAYOUTS)

# Magic writes rppd and rhigh without their EXTBlock and nSD markers, so the GDS is mended after writing
build/layout/%.gds: layout/%.tcl layout/gds_fixup.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/gds_fixup.py $@

rules: $(LAYOUTS)
	python3 layout/rules.py $(LAYOUTS)

# The configurations run side by side, each into its own log under build/check, and any failure
# fails the target. All run at the same priority, and together they hold about one and a half
# runs a core at the start and fewer as the smaller ones end, so that no run waits long for CPU:
# signoff gives each ngspice run 30 minutes of wall time, and at a lower priority beside the
# macro's runs the crossings' enable runs once took more than that for about 6 minutes of CPU.
# The macro's configuration takes as many runs as there are cores; the crossings and core
# configurations a quarter as many (at least one), and the margins configuration one. Each
# writes only its own build/signoff/NAME.
CORES := $(shell nproc)
SIDE_CORES := $(shell echo $$(( $$(nproc) / 4 > 1 ? $$(nproc) / 4 : 1 )))
SMALL_CONFIG := signoff/dincap_margins.toml
RUN_CONFIGS = mkdir -p build/check; status=0; pids=; \
	for config in $(CONFIGS); do \
		cores=$(SIDE_CORES); [ $$config = $(CONFIG) ] && cores=$(CORES); [ $$config = $(SMALL_CONFIG) ] && cores=1; \
		signoff run -j $$cores $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for config in $(CONFIGS); do \
		wait $$1 || status=1; shift; \
		echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done

check: views rules
	$(RUN_CONFIGS); python3 -m pytest -q tests || status=1; exit $$status

signoff: views layout
	$(RUN_CONFIGS); exit $$status

test:
	python3 -m pytest -q tests

plots: views layout
	python3 doc/plots/make_plots.py
	python3 doc/plots/core_layout.py

# Impedance peaks at tt: the bench network with the macro, with 338 kit decap cells, and bare
compare: views layout
	python3 doc/plots/compare.py

# Crossings of the ranges outside CI, for the benches without range rows: slow and cold at the
# high supply, fast and hot at the low supply, and passives against transistors (benches/crossings.toml
# adds those corners). CI runs ac and trim at the passives corners (signoff/dincap_crossings.toml),
# and ac, trim and compression at every range point of the three corners.
CROSSING_BENCHES := input startup switches testmode idd codes
crossings: views layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner slow --at vdd=1.32 --out build/crossings/slow_high_$$bench; \
		signoff sim benches/crossings.toml $$bench --corner fast --at vdd=1.08 --out build/crossings/fast_low_$$bench; \
		signoff sim benches/crossings.toml $$bench --corner slow_passives_bcs --out build/crossings/slow_bcs_$$bench; \
		signoff sim benches/crossings.toml $$bench --corner fast_passives_wcs --out build/crossings/fast_wcs_$$bench; \
	done 2>&1 | tee build/crossings/summary.txt
	for corner in "slow --at vdd=1.32" "fast --at vdd=1.08"; do \
		signoff sim signoff/dincap_margins.toml margin --corner $$corner --out build/crossings/margin; \
	done 2>&1 | tee -a build/crossings/summary.txt

# Records with the fitted model, too long for CI: the LFSR noise over the whole pattern at each
# corner (about 3.5 hours each), and Ceff at every trim code over the supply and temperature ranges.
# A shorter record can be asked for, e.g. make model-sweep RECORD_CORNERS=tt SWEEP_VDD=1.08 SWEEP_TEMP=105.
RECORD_CORNERS := tt slow fast
SWEEP_VDD := 1.08,1.2,1.32
SWEEP_TEMP := -20,27,105
model-lfsr: views layout
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
		signoff sim -j 1 benches/records.toml model_lfsr --corner $$corner --out build/records/lfsr_$$corner; \
	done 2>&1 | tee build/records/lfsr.txt

model-sweep: views layout
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
		signoff sim -j 2 signoff/dincap.toml model --corner $$corner --at vdd=$(SWEEP_VDD) --at temp=$(SWEEP_TEMP) \
			--out build/records/sweep_$$corner; \
	done 2>&1 | tee build/records/sweep.txt

clean:
	rm -rf build
