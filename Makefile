# Dincap views, benches and checks

CELLS := dincap_input dincap_ref dincap_gain dincap_follower dincap_switches
CONFIG := signoff/dincap.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := dincap_ref dincap_gain dincap_follower dincap_switches
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PDK := ihp-sg13g2

.PHONY: all views layout rules check signoff test plots crossings clean

all: views
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) lfsr --corner tt

views: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.sh
	bash xschem/netlist.sh $*

layout: $(LAYOUTS)

# Magic writes rppd and rhigh without their EXTBlock and nSD markers, so the GDS is mended after writing
build/layout/%.gds: layout/%.tcl layout/gds_fixup.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/gds_fixup.py $@

rules: $(LAYOUTS)
	python3 layout/rules.py $(LAYOUTS)

check: views rules
	signoff run $(CONFIG)
	python3 -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests

plots: views
	python3 doc/plots/make_plots.py

# fast process and 105 C at the low supply, and slow process and -20 C at the high one
crossings: views
	for bench in ac input margin codes; do \
		signoff sim $(CONFIG) $$bench --corner fast --at vdd=1.08 --out build/crossings/fast_low_$$bench || exit 1; \
		signoff sim $(CONFIG) $$bench --corner slow --at vdd=1.32 --out build/crossings/slow_high_$$bench || exit 1; \
	done

clean:
	rm -rf build
