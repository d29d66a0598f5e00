# Dincap views, benches and checks

CELLS := dincap_input dincap_ref dincap_gain dincap_follower dincap_switches
CONFIG := signoff/dincap.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)
export PDK := ihp-sg13g2

.PHONY: all views check signoff test plots crossings clean

all: views
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) lfsr --corner tt

views: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.sh
	bash xschem/netlist.sh $*

check: views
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
