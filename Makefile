# Hesmar channel

PYTHON ?= python3
BLOCKS := hesmar_input hesmar_ota hesmar_cmfb hesmar_bias
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise loop_dm loop_cm loop_settle psrr startup tran ciss
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
DEVICE_LISTS := blocks/hesmar_pseudo.spice $(filter-out blocks/hesmar_pseudo.spice,$(wildcard blocks/*.spice))

.PHONY: all deps schematics netlist size typ corners mc crossings test unit signoff clean \
        layout model ecg overload

all: netlist

# Install the Python packages that the project imports
deps:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Write the schematics from their device lists, every time
schematics:
	$(PYTHON) -m hesmar.schematic $(DEVICE_LISTS)

# Netlist the schematics into build/
netlist: schematics
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@for block in $(BLOCKS); do \
	  rm -f $(BUILD)/xschem/$$block.spice; \
	  HESMAR_NETLIST_DIR=$(abspath $(BUILD)/xschem) $(XSCHEM) -o $(abspath $(BUILD)/xschem) xschem/$$block.sch >/dev/null || exit 1; \
	  test -s $(BUILD)/xschem/$$block.spice || { echo "netlist: xschem wrote no $$block.spice"; exit 1; }; \
	  echo "netlist: $(BUILD)/xschem/$$block.spice"; \
	done

# Size the input pair from pfet_01v8 sweeps
size: deps
	$(PYTHON) -m hesmar.sizing --run $(BUILD)/size

# Run every bench at one corner, or at all of them
typ: deps netlist
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; signoff sim signoff/hesmar.toml $$bench --corner tt || exit 1; \
	done

corners: deps netlist
	@for bench in $(BENCHES); do \
	  echo "== $$bench at every corner"; signoff sim signoff/hesmar.toml $$bench || exit 1; \
	done

mc: deps netlist
	signoff sim signoff/hesmar.toml psrr --samples 20

# Run the channel benches once at the crossings of the ranges
crossings: deps netlist
	$(PYTHON) -m hesmar.crossings

# Unit tests, then the whole sign-off on every configuration
test: unit signoff

unit: deps
	$(PYTHON) -m pytest -v tests

signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

# Parts not built yet
layout model ecg overload:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf $(BUILD)
