# ---------------------------------------------------------------------------
# Makefile    Tabard-therm build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PLOT_PYTHON ?= $(BUILD)/venv/bin/python
YOSYS    ?= yosys
SIGNOFF  ?= signoff
BUILD    := build
JOBS     ?= 8
CROSSING_JOBS ?= 2
SWEEP_JOBS    ?= 2
STEP_JOBS     ?= 6
RIPPLE_JOBS   ?= 2

.PHONY: all logic convert code-map crossings ripple sweep-mismatch step-check model-sweep plots flow layout pytest signoff signoff-core signoff-channel test clean

all: logic

# ---------------------------------------------------------------------------
# SAR logic
# ---------------------------------------------------------------------------

logic: $(BUILD)/sar_logic.spice

$(BUILD)/sar_logic.json: rtl/sar_logic.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/sar_logic.yosys.log -c rtl/synth.tcl

$(BUILD)/sar_logic.spice: $(BUILD)/sar_logic.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@

# ---------------------------------------------------------------------------
# Whole channel at typical
# ---------------------------------------------------------------------------

convert: logic
	$(PYTHON) -m tabard.sweep --convert

code-map: logic
	$(PYTHON) -m tabard.sweep --map --jobs $(JOBS)

# ---------------------------------------------------------------------------
# Outside CI
# ---------------------------------------------------------------------------

# crossing corners, build/crossings/crossings.md
crossings: logic layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m tabard.crossings corners --jobs $(CROSSING_JOBS)

# whole conversions with supply ripple at tt and ff_hot, build/ripple/ripple.md;
# RIPPLE_JOBS conversions at once at each of the two corners
ripple: logic layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m tabard.ripple --jobs $(RIPPLE_JOBS)

# sweep at tt, mismatch seeds 1 to 4
sweep-mismatch: logic layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m tabard.crossings mismatch --jobs $(SWEEP_JOBS)

# whole-circuit runs of CI at 0.1 ns and 0.5 ns step caps, build/step_check/step_check.md
step-check: logic layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m tabard.stepcheck --jobs $(STEP_JOBS)

# model at every corner over -40 to 125 C in 5 C steps, build/model_sweep/model_sweep.md,
# and the transfer and error plots with the sweep's points of the last sign-off run
model-sweep: logic layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m tabard.model --sweep
	$(PLOT_PYTHON) doc/plots.py --transfer-only

# datasheet plots in doc/, from build/signoff/tabard_therm and build/model_sweep
plots:
	$(PLOT_PYTHON) doc/plots.py

# stock OpenROAD flow of the SAR logic, build/flow/
flow:
	bash flow/run.sh

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# drawn core, build/layout/dac.gds and sar_core.gds
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/*.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/sar_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $(BUILD)/layout/dac.gds && test -s $(BUILD)/layout/sar_core.gds

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest: logic
	$(PYTHON) -m pytest -q tests

# The core's configuration runs beside the channel's, each log whole.
signoff: logic layout
	$(MAKE) -j2 --output-sync=target signoff-core signoff-channel

signoff-core:
	$(SIGNOFF) run signoff/sar_core.toml

signoff-channel:
	$(SIGNOFF) run signoff/tabard_therm.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)
