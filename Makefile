# Filkor: simulations and tests
PYTHON ?= python3
CONFIG := signoff/filkor.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REVIEW_BENCHES := stage_onestage startup_gates gated enable_cycle divider_step comparator_resolve clkgen_timing

.PHONY: run test signoff review plots crossings ripple-crossings model-sweeps model-params heavy-check bank-sweep wiring-check

# whole circuit in regulation at the typical corner, with the clock generator, divider and comparator
# benches there, on one core
run: layout
	signoff sim $(CONFIG) function clkgen_timing divider_step comparator_resolve --corner tt -j 1

# a fresh machine has the tools but not always pytest
test:
	@$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# runs for the plan review's findings, at the typical corner
review: layout
	@for bench in $(REVIEW_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

plots: layout
	$(PYTHON) scripts/datasheet_plots.py
	$(PYTHON_EXE) layout/render.py build/gds/filkor_pump.gds doc/filkor_pump_layout.png 900

# drawn pump core
PYTHON_EXE ?= python3
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/filkor_pump.py build/gds/filkor_pump.gds

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	signoff sim benches/crossings.toml clkgen_timing divider_step comparator_resolve stage_onestage --out build/crossings -j 3

# whole circuit in regulation at the crossings of supply, temperature and silicon that the sign-off
# leaves out, every code, outside CI
ripple-crossings: layout
	signoff sim benches/ripple_crossings.toml regulation --out build/ripple_crossings -j 3

# model against load, and calibration against the sink and host load, at each corner, outside CI
model-sweeps: layout
	signoff sim benches/model_sweeps.toml model_load_sweep calibration_sweep --corner tt,slow,fast --out build/model_sweeps -j 3
	$(PYTHON) scripts/model_sweeps.py collect build/model_sweeps

# the 200 uA transistor runs' warm start against a run from the rest state, where the sign-off makes them
heavy-check: layout
	signoff sim benches/model_sweeps.toml heavy_check --corner tt,fast --out build/heavy_check -j 2
	signoff sim benches/model_sweeps.toml heavy_check --corner slow --at temp=125 --out build/heavy_check_hot

# committed model parameter files for each corner, and the best C_LK code at 20 to 200 uA on the model
model-params: layout
	signoff sim benches/model_sweeps.toml model_block_runs --corner tt,slow,fast --out build/model_params -j 2
	$(PYTHON) scripts/model_params.py collect build/model_params

# charge per cycle against C_LK at each corner, outside CI; BANK_SWEEP_FLAGS=--schematic runs the schematic.
# One corner at a time, since the bench runs its points side by side on every core.
BANK_SWEEP_FLAGS ?=
bank-sweep: layout
	signoff sim benches/bank_sweep.toml bank_sweep --corner tt,slow_cold,slow_hot,fast $(BANK_SWEEP_FLAGS) --out build/bank_sweep -j 1
	$(PYTHON) scripts/bank_sweep.py collect build/bank_sweep

# one-stage charge with the drawn wiring's resistance added to the pump schematic, outside CI
wiring-check: layout
	signoff sim benches/wiring.toml stage_wiring --corner tt,slow,fast --schematic --out build/wiring -j 3
