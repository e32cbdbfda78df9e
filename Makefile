# Key readout: RTL for the whole-circuit benches, the logic bench, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout bench-logic decide-typical budget test check crossings mismatch noise-schematic clean

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := gm int1

all: rtl layout decide-typical

rtl: build/cosim/keyread_ctrl.vvp

build/cosim/keyread_ctrl.vvp: rtl/keyread_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

build/logic/keyread_ctrl_tb.vvp: rtl/keyread_ctrl.sv benches/logic/keyread_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Each script draws its block from the kit's device generators and writes NAME.mag and NAME.gds
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -n 20 $(@D)/$*.log; exit 1; }

bench-logic: build/logic/keyread_ctrl_tb.vvp
	vvp -n $<

decide-typical: rtl
	$(SIGNOFF) sim signoff/keyread.toml decide --corner tt --at vin=0.002,-0.002

# Outside CI: every block's shortest bench at the crossings of the specification's ranges, and
# the whole circuit at +-0.25 mV there
CROSSINGS := cold_slow,hot_fast,hot_typical
CROSSING_BENCHES := bridge_loop gm_alone gm_cmfb int1_loop noise offset dac clockgen comparator int2_step int2_loop power_up
JOBS ?= 4

crossings: rtl layout
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks > build/crossings-blocks.txt 2>&1; tail -n 60 build/crossings-blocks.txt
	$(SIGNOFF) sim crossings/crossings.toml decide --corner $(CROSSINGS) --at vin=0.00025,-0.00025 -j $(JOBS) --out build/crossings/decide > build/crossings-decide.txt 2>&1; tail -n 20 build/crossings-decide.txt

# Outside CI: the offset bench over 300 mismatch samples at tt
mismatch: layout
	$(SIGNOFF) sim signoff/keyread.toml offset --corner tt --samples 300 -j $(JOBS) --out build/mismatch > build/mismatch.txt 2>&1; tail -n 5 build/mismatch.txt

# Outside CI: the noise row on the schematics of the Gm cell and int1, beside CI's extracted run
noise-schematic:
	$(SIGNOFF) sim signoff/keyread.toml noise --schematic --corner tt,ss,ff -j 3 --out build/noise-schematic > build/noise-schematic.txt 2>&1; grep "^row\|^noise" build/noise-schematic.txt

budget:
	$(PYTHON) -m model.budget $(wildcard build/signoff/keyread/spec/values.csv)

test:
	$(PYTHON) -m pytest -q tests

check: rtl layout
	@status=0; for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || status=1; done; \
	echo "== tests"; $(MAKE) -s test || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
