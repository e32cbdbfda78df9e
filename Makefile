# Key readout: RTL for the whole-circuit benches, the logic bench, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout antenna extract bench-logic flow model-harness model-stats model-agree model-range decide-typical budget budget-shares plots test check crossings mismatch noise-schematic keystats-splits die-offsets clean

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := gm int1
MODEL_BINARY := build/model/keystats/Vkeystats_tb
MODEL_INCLUDES := model/parameters.svh model/random.svh

all: rtl layout extract decide-typical

rtl: build/cosim/keyread_ctrl.vvp $(MODEL_BINARY)

build/cosim/keyread_ctrl.vvp: rtl/keyread_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

build/logic/keyread_ctrl_tb.vvp: rtl/keyread_ctrl.sv benches/logic/keyread_ctrl_tb.sv benches/logic/checks.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I benches/logic -o $@ $(filter %.sv,$^)

build/logic/keyread_model_tb.vvp: rtl/keyread_ctrl.sv model/keyread_analog.sv benches/logic/keyread_model_tb.sv benches/logic/checks.svh $(MODEL_INCLUDES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I benches/logic -I model -o $@ $(filter %.sv,$^)

# Each script draws its block from the kit's device generators and writes NAME.mag and NAME.gds
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -n 20 $(@D)/$*.log; exit 1; }

# Magic's antenna check on each drawn block, which signoff's drc leaves out. It fails on a
# violation and on any log it cannot read.
antenna: layout
	@status=0; for cell in $(LAYOUTS); do \
	$(PYTHON) layout/antenna.py build/layout/$$cell.gds $$cell build/antenna/$$cell --rcfile $(MAGIC_RC) || status=1; \
	done; exit $$status

# Magic's flat extraction of each drawn block (wiring capacitance), with the fingers of every
# device merged into one (layout/merge.py). Every configuration in signoff/ simulates these.
extract: $(LAYOUTS:%=build/extracted-own/%.spice)

build/extracted-own/%.spice: build/layout/%.gds layout/extract.tcl layout/merge.py circuits/%.spice
	@mkdir -p $(@D)
	cd $(@D) && CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/extract.tcl </dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -s $(@D)/$*.magic.spice || { echo "extract: $(@D)/$*.magic.spice was not written"; tail -n 20 $(@D)/$*.log; exit 1; }
	$(PYTHON) layout/merge.py $(@D)/$*.magic.spice circuits/$*.spice $@

bench-logic: build/logic/keyread_ctrl_tb.vvp build/logic/keyread_model_tb.vvp
	vvp -n build/logic/keyread_ctrl_tb.vvp
	vvp -n build/logic/keyread_model_tb.vvp

# Loop model with the logic, read over a population of dies. Verilator runs the statistics, and
# Icarus must give the same output file (model-agree compares the two on a small case).
MODEL_SOURCES := rtl/keyread_ctrl.sv model/keyread_analog.sv model/keystats_tb.sv
MODEL_PARAMS ?= tests/cases/model/typical.params
MODEL_CELLS ?= tests/cases/model/dies20.cells
MODEL_READS ?= 200
MODEL_SEED ?= 1
MODEL_NOISE ?= 1
MODEL_OUT ?= build/model/keystats.txt
MODEL_ARGS = +params=$(MODEL_PARAMS) +cells=$(MODEL_CELLS) +reads=$(MODEL_READS) +seed=$(MODEL_SEED) +noise=$(MODEL_NOISE)


model-harness: $(MODEL_BINARY) build/model/keystats.vvp

$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_INCLUDES)
	@mkdir -p $(@D)
	verilator --binary --timing --build-jobs 1 --Mdir $(@D) -Imodel --top-module keystats_tb $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { tail -n 20 build/model/verilator.log; exit 1; }

build/model/keystats.vvp: $(MODEL_SOURCES) $(MODEL_INCLUDES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I model -o $@ $(MODEL_SOURCES)

model-stats: $(MODEL_BINARY)
	$(MODEL_BINARY) $(MODEL_ARGS) +out=$(MODEL_OUT)

model-agree: $(MODEL_BINARY) build/model/keystats.vvp
	$(MODEL_BINARY) +params=$(MODEL_PARAMS) +cells=tests/cases/model/dies2.cells +reads=3 +seed=$(MODEL_SEED) +noise=1 +out=build/model/agree-verilator.txt > /dev/null
	vvp -n build/model/keystats.vvp +params=$(MODEL_PARAMS) +cells=tests/cases/model/dies2.cells +reads=3 +seed=$(MODEL_SEED) +noise=1 +out=build/model/agree-icarus.txt > /dev/null
	cmp build/model/agree-verilator.txt build/model/agree-icarus.txt && echo "model-agree: Verilator and Icarus wrote the same reads"

# The logic through the kit's stock flow in build/flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py

decide-typical: rtl
	$(SIGNOFF) sim signoff/keyread.toml decide --corner tt --at vin=0.002,-0.002

# Outside CI: every block's shortest bench and the whole circuit at +-0.25 mV, at the three locked
# corners and at the crossings of the specification's ranges, in one run
CROSSINGS := tt,ss,ff,cold_slow,hot_fast,hot_typical
CROSSING_BENCHES := bridge_loop gm_alone gm_cmfb int1_loop noise offset dac clockgen comparator int2_step int2_loop power_up
JOBS ?= 4

crossings: rtl layout extract
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks > build/crossings-blocks.txt 2>&1; tail -n 60 build/crossings-blocks.txt
	$(SIGNOFF) sim crossings/crossings.toml decide --corner $(CROSSINGS) --at vin=0.00025,-0.00025 -j $(JOBS) --out build/crossings/decide > build/crossings-decide.txt 2>&1; tail -n 20 build/crossings-decide.txt

# Outside CI: the model against the transistors at +-0.1 mV and at +-8 mV, beyond full scale, at tt
model-range: rtl layout extract
	$(SIGNOFF) sim ranges/ranges.toml model_range --corner tt --out build/model-range > build/model-range.txt 2>&1; grep "^model_range" build/model-range.txt

# Outside CI: the offset bench over 300 mismatch samples at tt
mismatch: layout extract
	$(SIGNOFF) sim signoff/keyread.toml offset --corner tt --samples 300 -j $(JOBS) --out build/mismatch > build/mismatch.txt 2>&1; tail -n 5 build/mismatch.txt

# Outside CI: the noise row on the schematics of the Gm cell and int1, beside CI's extracted run
noise-schematic:
	$(SIGNOFF) sim signoff/keyread.toml noise --schematic --corner tt,ss,ff -j 3 --out build/noise-schematic > build/noise-schematic.txt 2>&1; grep "^row\|^noise" build/noise-schematic.txt

# Outside CI: the key statistics at the four crossings of supply and temperature, with the bridge's
# spread shared equally, in via alone and with two thirds of it in li1, on the same dies
keystats-splits: rtl layout extract
	$(SIGNOFF) sim splits/splits.toml keystats_splits --corner tt --at vdd=1.62,1.98 --at temp=-40,85 -j $(JOBS) --out build/splits > build/splits.txt 2>&1; grep "^keystats" build/splits.txt

# Outside CI: each die's offset in the keystats bench against the offset bench's mismatch sample of
# the same seed, at 1.8 V and 27 C and at the four crossings of supply and temperature
die-offsets: rtl layout extract
	$(SIGNOFF) sim signoff/keyread.toml offset --corner tt --samples 20 -j $(JOBS) --out build/die-offsets/offset > build/die-offsets.txt 2>&1
	$(SIGNOFF) sim signoff/keyread.toml offset --corner tt --samples 20 --at vdd=1.62,1.98 --at temp=-40,85 -j $(JOBS) --out build/die-offsets/offset-range >> build/die-offsets.txt 2>&1
	$(SIGNOFF) sim signoff/keyread.toml keystats --corner tt -j $(JOBS) --out build/die-offsets/keystats >> build/die-offsets.txt 2>&1
	$(PYTHON) benches/die_agreement.py build/die-offsets

budget:
	$(PYTHON) -m model.budget $(wildcard build/signoff/keyread/spec/values.csv)

# Outside CI: the noise of each block at tt, and the offset of each block's mismatch alone over 30
# samples at tt, against the budget's allocations
budget-shares: layout extract
	@mkdir -p build/shares
	$(SIGNOFF) sim shares/shares.toml noise --corner tt --out build/shares/noise > build/shares/noise.txt 2>&1; grep "^noise" build/shares/noise.txt
	$(SIGNOFF) sim shares/shares.toml offset_shares --corner tt --samples 30 -j 3 --out build/shares/offset > build/shares/offset.txt 2>&1; grep "^offset_shares" build/shares/offset.txt
	$(PYTHON) -m model.budget --shares build/shares $(wildcard build/signoff/keyread/spec/values.csv)

# Datasheet curves from the last signoff run of keyread and the 300-sample mismatch run
plots: $(MODEL_BINARY)
	$(PYTHON) doc/plots/plots.py

test: $(MODEL_BINARY)
	$(PYTHON) -m pytest -q tests

# Sign-off runs at most four simulations at once. The CPU reference deck took 42 s of CPU alone
# on an eight-core machine and 52 to 64 s beside six to nine other simulations, and CI's CPU
# budget cannot carry that third.
CHECK_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 4 ? cores : 4 )))

check: rtl layout extract
	@status=0; for config in $(CONFIGS); do echo "== $(SIGNOFF) run -j $(CHECK_JOBS) $$config"; $(SIGNOFF) run -j $(CHECK_JOBS) $$config || status=1; done; \
	echo "== antenna"; $(MAKE) -s antenna || status=1; \
	echo "== tests"; $(MAKE) -s test || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
