# PUDEX charge-readout channel

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
# parallel ngspice runs, one thread each (the machine's two cores)
JOBS ?= 2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlist layout layout-png extract nodesets sim startup-ramps testmode-records test pytest signoff noise-devices crossings overload clean

all: netlist

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem needs a .xschem folder under HOME, or it may exit 1 with no netlist
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# Magic runs in an emptied folder, so that no .mag of an earlier run is read
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/csa.gds

build/layout/csa.gds: layout/csa.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/magic.log; echo "no layout written"; exit 1; }

# the drawn CSA as a picture for the documents, with the kit's layer colours
layout-png: build/layout/csa.gds layout/csa_png.py
	QT_QPA_PLATFORM=offscreen klayout -b -r layout/csa_png.py -rd gds=build/layout/csa.gds \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/csa_layout.png

# Magic's extraction of the CSA (through signoff extract, which also matches it to the schematic),
# then each device's parallel fingers merged into one: the channel benches simulate this netlist
extract: build/extracted/csa_merged.spice

build/extracted/csa_merged.spice: build/layout/csa.gds build/netlist/csa.spice pudex/merge.py
	signoff extract signoff/pudex_csa.toml csa
	$(PYTHON) -m pudex.merge build/extracted/csa.spice $@

sim: deps netlist extract
	signoff sim signoff/pudex.toml channel --corner tt

# Operating points at tt, slow and fast as nodesets (benches/nodesets/, committed): Newton then
# converges where it would fall back to a minute-long power-up transient for every analysis.
# Remake after a change that moves an operating point; a stale file only costs time.
NODESET_BENCHES := channel loop_csa loop_boost_n loop_boost_p loop_diff loop_fast loop_shaper1 loop_shaper2 feedback
build/opdecks/%.sp: benches/%.sp pudex/nodesets.py
	@mkdir -p $(@D)
	$(PYTHON) -m pudex.nodesets deck $< $@

nodesets: deps netlist extract $(NODESET_BENCHES:%=build/opdecks/%.sp)
	signoff sim studies/nodesets.toml $(NODESET_BENCHES:%=op_%) --corner tt,slow,fast -j $(JOBS) --out build/studies/nodesets
	$(PYTHON) -m pudex.nodesets write build/studies/nodesets/spec/op_channel benches/nodesets/channel.spice testbed
	for bench in $(filter-out channel,$(NODESET_BENCHES)); do \
	  $(PYTHON) -m pudex.nodesets write build/studies/nodesets/spec/op_$$bench benches/nodesets/$$bench.spice || exit 1; \
	done

# ENC of every device at one corner, largest first (make noise-devices CORNER=slow)
CORNER ?= fast
noise-devices: deps netlist extract
	signoff sim studies/crossings.toml noise_devices --corner $(CORNER) --out build/studies/noise_devices_$(CORNER) >/dev/null
	@cat build/studies/noise_devices_$(CORNER)/spec/noise_devices/$(CORNER)/post.log

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_low_hot,ff_low_hot,ff_high_cold,tt_wcs,tt_bcs,ss_bcs,ff_wcs
CROSSING_BENCHES := loop_csa loop_boost_n loop_boost_p loop_diff loop_shaper1 loop_shaper2 loop_fast pulse fast startup testmode
crossings: deps netlist extract
	signoff sim studies/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/studies/crossings

# 700 fC, then 40 fC at 100 us and 1 ms
overload: deps netlist extract
	signoff sim studies/crossings.toml overload --corner tt,slow,fast --samples 0 -j $(JOBS) --out build/studies/overload

# start-up from supply ramps of 1 us and 1 ms
startup-ramps: deps netlist extract
	signoff sim studies/crossings.toml startup --corner tt,slow --at ramp=1u,1m --samples 0 -j $(JOBS) --out build/studies/startup_ramps

# 11111111 at 10 fC, and 1100 at 40 fC fired twice with the cool-down between, at the fast corner
testmode-records: deps netlist extract
	signoff sim studies/crossings.toml testmode_train testmode_refire --corner fast --samples 0 -j $(JOBS) --out build/studies/testmode_records

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlist layout extract
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
