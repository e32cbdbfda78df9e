# Key readout: RTL for the whole-circuit benches, the logic bench, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl bench-logic decide-typical budget test check clean

all: rtl decide-typical

rtl: build/cosim/keyread_ctrl.vvp

build/cosim/keyread_ctrl.vvp: rtl/keyread_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

build/logic/keyread_ctrl_tb.vvp: rtl/keyread_ctrl.sv benches/logic/keyread_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

bench-logic: build/logic/keyread_ctrl_tb.vvp
	vvp -n $<

decide-typical: rtl
	$(SIGNOFF) sim signoff/keyread.toml decide --corner tt --at vin=0.002,-0.002

budget:
	$(PYTHON) -m model.budget $(wildcard build/signoff/keyread/spec/values.csv)

test:
	$(PYTHON) -m pytest -q tests

check: rtl
	@status=0; for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || status=1; done; \
	echo "== tests"; $(MAKE) -s test || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
