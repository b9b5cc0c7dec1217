# Hesmar channel

PYTHON ?= python3
BLOCKS := hesmar_input hesmar_ota hesmar_cmfb hesmar_bias hesmar_restore
DRAWN := hesmar_ota hesmar_cmfb
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise loop_dm loop_cm loop_settle psrr startup release release_pm tran ciss linearity linearity_1hz \
           restore_threshold restore_pulse restore_powerup restore_recovery drift mode_change
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory'
OSDI := $(BUILD)/model/hesmar_channel.osdi
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: all deps netlist gds layout plots png size typ corners mc crossings test unit signoff clean \
        model model_variant ecg overload overload_model gmin

all: netlist gds

# Install the Python packages that the project imports
deps:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Netlist the schematics into build/, once as tops and once as subcircuits for decks that include them
netlist:
	@mkdir -p $(BUILD)/xschem $(BUILD)/xschem_sub $(HOME)/.xschem
	@for block in $(BLOCKS); do \
	  for set in xschem:xschemrc xschem_sub:subckt.xschemrc; do \
	    folder=$(abspath $(BUILD))/$${set%%:*}; rcfile=xschem/$${set#*:}; \
	    rm -f $$folder/$$block.spice; \
	    HESMAR_NETLIST_DIR=$$folder $(XSCHEM) --rcfile $$rcfile -o $$folder xschem/$$block.sch >/dev/null || exit 1; \
	    test -s $$folder/$$block.spice || { echo "netlist: xschem wrote no $$block.spice in $$folder"; exit 1; }; \
	  done; \
	  echo "netlist: $(BUILD)/xschem/$$block.spice and $(BUILD)/xschem_sub/$$block.spice"; \
	done

# Draw the OTA and common-mode amplifier, one Magic script each
gds:
	@mkdir -p $(BUILD)/layout $(HOME)
	@for cell in $(DRAWN); do \
	  rm -rf $(BUILD)/layout/$$cell.gds $(BUILD)/layout/$$cell; mkdir -p $(BUILD)/layout/$$cell; \
	  (cd $(BUILD)/layout/$$cell && $(MAGIC) ../../../layout/$$cell.tcl >magic.log 2>&1) || { echo "gds: magic failed on $$cell (see $(BUILD)/layout/$$cell/magic.log)"; exit 1; }; \
	  test -s $(BUILD)/layout/$$cell/$$cell.gds || { echo "gds: no $$cell.gds (see $(BUILD)/layout/$$cell/magic.log)"; exit 1; }; \
	  cp $(BUILD)/layout/$$cell/$$cell.gds $(BUILD)/layout/$$cell.gds; \
	  echo "gds: $(BUILD)/layout/$$cell.gds"; \
	done

# Datasheet curves: gain, noise, start-up and THD against amplitude at every corner, PSRR on 20 mismatch samples at tt
PLOT_JOBS ?= 2
plots: deps netlist gds
	rm -rf $(BUILD)/plots
	signoff sim signoff/hesmar.toml ac noise startup -j $(PLOT_JOBS) --out $(BUILD)/plots/corners
	signoff sim signoff/hesmar.toml psrr --corner tt --samples 20 -j $(PLOT_JOBS) --out $(BUILD)/plots/mc
	signoff sim signoff/hesmar.toml restore_recovery --corner tt -j $(PLOT_JOBS) --out $(BUILD)/plots/restore
	@# the sweep runs past the linearity rows' 5 mV on purpose, so signoff sim's row verdict is printed but
	@# not taken here; hesmar.plots reads every run of the sweep and fails on any that is missing or broken
	signoff sim signoff/hesmar.toml linearity --at sine_peak=2.5m,5m,6m,7.5m -j $(PLOT_JOBS) --out $(BUILD)/plots/linearity \
	  || echo "plots: linearity rows missed beyond 5 mV, as the sweep intends; every run is read below"
	$(PYTHON) -m hesmar.plots --runs $(BUILD)/plots --out doc/plots

# Pictures of the drawn cells for the datasheet
png: gds
	@for cell in $(DRAWN); do klayout -zz -rd cell=$$cell -r layout/png.py || exit 1; done

# DRC, LVS and extraction of each drawn cell, then noise and AC with the core extracted
layout: deps netlist gds
	@for cell in $(DRAWN); do \
	  echo "== drc, lvs and pex of $$cell"; signoff run signoff/$$cell.toml --only drc,lvs,pex || exit 1; \
	done
	@for bench in noise ac; do \
	  echo "== $$bench on the extracted core"; signoff sim signoff/hesmar.toml $$bench || exit 1; \
	done

# Size the input pair from pfet_01v8 sweeps
size: deps
	$(PYTHON) -m hesmar.sizing --run $(BUILD)/size

# Run every bench at one corner, or at all of them
typ: deps netlist gds
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; signoff sim signoff/hesmar.toml $$bench --corner tt || exit 1; \
	done

corners: deps netlist gds
	@for bench in $(BENCHES); do \
	  echo "== $$bench at every corner"; signoff sim signoff/hesmar.toml $$bench || exit 1; \
	done

mc: deps netlist gds
	signoff sim signoff/hesmar.toml psrr --samples 20
	signoff sim signoff/hesmar.toml settle_device --samples 2 --corner tt,ss_cold,ff_hot
	signoff sim signoff/hesmar.toml release_mc --samples 50

# Run the channel benches once at the crossings of the ranges
CROSSING_JOBS ?= 2
crossings: deps netlist gds
	$(PYTHON) -m hesmar.crossings -j $(CROSSING_JOBS)

# Low corner at gmin 1e-15 and 1e-17, both modes, every corner and 20 samples
gmin: deps netlist gds
	$(PYTHON) -m hesmar.gmin -j $(CROSSING_JOBS)

# Unit tests, then the whole sign-off on every configuration
test: unit signoff

unit: deps
	$(PYTHON) -m pytest -v tests

signoff: netlist gds $(OSDI)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

# Compile the channel model
$(OSDI): model/hesmar_channel.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

# Fit the model at every corner, one card each; the points of a corner share its block runs
MODEL_JOBS ?= 2
model: deps netlist gds $(OSDI)
	signoff sim signoff/hesmar.toml model -j $(MODEL_JOBS) --out $(BUILD)/model/runs
	@for corner in $(MODEL_CORNERS); do \
	  card=$(BUILD)/model/runs/spec/model/$$corner/model_card.spice; \
	  test -s $$card || { echo "model: no card at $$corner ($$card)"; exit 1; }; \
	  cp $$card $(BUILD)/model/$$corner.spice; echo "model: $(BUILD)/model/$$corner.spice"; \
	done

# Refit on patched copies of the OTA at tt: the row's input pair at half its units, and the tail at 12 of 16
model_variant: deps netlist gds $(OSDI)
	signoff sim signoff/hesmar.toml model_variant model_variant_tail --corner tt --out $(BUILD)/model/variant

# Long ECG record on the fitted model, results in doc/
ecg: model
	$(PYTHON) -m hesmar.ecg

# Electrode steps and power-up pulses on the transistors, every corner and both modes, on 2 cores
overload: deps netlist gds
	$(PYTHON) -m hesmar.overload

# The same electrode steps on the channel model
overload_model: model
	$(PYTHON) -m hesmar.model_step

clean:
	rm -rf $(BUILD)
