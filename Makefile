# ankercharge: benches through signoff, the charge-sum tests, and the recorded sweeps
CONFIG := signoff/ankercharge.toml
SIM := signoff sim $(CONFIG)
CORNERS := tt,ss_cold,ss_hot,ff_hot
BENCHES := transfer settle ota_dc loop loop_outputs startup noise clocks ron model
RESULTS := results
TRANSFER_RUNS := build/signoff/ankercharge.sim.transfer/spec

PYTHON := python3
GDS := build/gds
EXTRACTED := build/extracted

.PHONY: typ test corners mc crossings timing stimulus signoff gds pex layout picture line-rc coupling model ctrl datasheet

# the whole integrator at 1.8 V, 27 C, 5 MHz, 100 cycles, with its core drawn and extracted
typ: pex
	$(SIM) transfer --corner tt --samples 0

# the drawn blocks and the whole core; the GDS is never committed
gds:
	$(PYTHON) layout/integrator.py $(GDS)/ankercharge_integrator.gds
	$(PYTHON) layout/bias.py $(GDS)/ankercharge_bias.gds
	$(PYTHON) layout/clocks.py $(GDS)/ankercharge_clocks.gds
	$(PYTHON) layout/core.py $(GDS)/ankercharge_core.gds

# Magic's extractions of the drawn blocks (the integrator also for the loop bench) and of the
# whole core, and their copies with the parallel fingers merged, which the benches simulate;
# none is committed
# (variable that names the merged netlist, configuration, cell)
extract_and_merge = signoff extract -D $(1)= $(2) $(3) && \
  $(PYTHON) python/pexmerge.py $(EXTRACTED)/$(3).spice $(EXTRACTED)/$(3).merged.spice

pex: gds
	$(call extract_and_merge,extracted,signoff/ankercharge_integrator.toml,ankercharge_integrator)
	$(call extract_and_merge,extracted,signoff/ankercharge_bias.toml,ankercharge_bias)
	$(call extract_and_merge,extracted,signoff/ankercharge_clocks.toml,ankercharge_clocks)
	$(call extract_and_merge,core_extracted,$(CONFIG),ankercharge_core)

# draws and extracts every block and the core, and re-simulates the transfer at tt on the core's extraction
layout: pex
	$(SIM) transfer --corner tt --samples 0

# Wire resistance and capacitance of each clock line in the core's rc netlist, as the tt run of
# the core's clock_ends bench in the last `signoff run signoff/ankercharge_core.toml` read it
line-rc:
	$(PYTHON) tools/line_rc.py build/signoff/ankercharge_core/spec/clock_ends/tt/cells.spice

# Coupling from each clock line to the summing nodes, vcmfb, the left plates and the bias lines
# in Magic's netlist of the core from `make pex`
coupling:
	$(PYTHON) tools/clock_coupling.py $(EXTRACTED)/ankercharge_core.spice

# doc/layout.png, the whole core rendered by its layout script with the PDK's layer colours
picture:
	$(PYTHON) layout/core.py $(GDS)/ankercharge_core.gds --png doc/layout.png

test:
	python3 -m unittest discover -s tests -v

stimulus:
	python3 tests/cases/make_transfer_stimulus.py

# Each sweep writes its table to results/, failures too, and fails when a bench does.
corners: pex
	@mkdir -p $(RESULTS)/corners
	@status=0; for bench in $(BENCHES); do \
	  $(SIM) $$bench --corner $(CORNERS) --samples 0 > $(RESULTS)/corners/$$bench.log 2>&1 || status=1; \
	  cp build/signoff/ankercharge.sim.$$bench/spec/table.md $(RESULTS)/corners/$$bench.md 2>/dev/null || status=1; \
	  tail -n 20 $(RESULTS)/corners/$$bench.log; \
	done; exit $$status

mc: pex
	@mkdir -p $(RESULTS)/mc
	$(SIM) transfer --corner ss_cold --at cycles=32 --samples 20 > $(RESULTS)/mc/transfer.log 2>&1; \
	  status=$$?; cp $(TRANSFER_RUNS)/table.md $(RESULTS)/mc/transfer.md; tail -n 20 $(RESULTS)/mc/transfer.log; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# startup starts the bias from a zero supply, ota_dc and loop hold the OTA and CMFB rows,
# ron the network's and clocks the clock margins.
CROSSINGS := ss_cold ff_hot_1v62 ff_cold ss_cold_cap_low ff_hot_cap_high
CROSSING_BENCHES := startup ota_dc loop ron clocks
CROSSING_RUNS := build/crossings

crossings: pex
	@mkdir -p $(RESULTS)/crossings
	@rm -f $(RESULTS)/crossings/*.log $(RESULTS)/crossings/*.md
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 3 \
	    --out $(CROSSING_RUNS)/$$corner > $(RESULTS)/crossings/$$corner.log 2>&1 || status=1; \
	  cp $(CROSSING_RUNS)/$$corner/spec/table.md $(RESULTS)/crossings/$$corner.md 2>/dev/null || status=1; \
	  grep '^row ' $(RESULTS)/crossings/$$corner.log; \
	done; exit $$status

# CPU time of one whole-circuit transfer run at ss_cold, extracted and on the schematic
timing: pex
	@mkdir -p $(RESULTS)/timing
	@status=0; \
	/usr/bin/time -v $(SIM) transfer --corner ss_cold --samples 0 --out build/timing/extracted \
	  > $(RESULTS)/timing/transfer_ss_cold.log 2>&1 || status=1; \
	/usr/bin/time -v $(SIM) transfer --corner ss_cold --samples 0 --schematic --out build/timing/schematic \
	  > $(RESULTS)/timing/transfer_ss_cold_schematic.log 2>&1 || status=1; \
	grep -E 'charge_error_pct=|User time|Elapsed' $(RESULTS)/timing/transfer_ss_cold*.log; exit $$status

signoff: pex
	signoff run $(CONFIG)
	for config in integrator bias clocks core; do signoff run signoff/ankercharge_$$config.toml || exit 1; done

# The model bench at tt, then the model's default parameters from that run. The defaults file
# is generated and committed; its first lines name the run.
MODEL_RUN := build/model
model: pex
	@mkdir -p $(RESULTS)/model
	$(SIM) model --corner tt --samples 0 --out $(MODEL_RUN) > $(RESULTS)/model/tt.log 2>&1; \
	  status=$$?; tail -n 6 $(RESULTS)/model/tt.log; exit $$status
	bin/modelbench --defaults $(MODEL_RUN)/spec/model/tt model/ankercharge_model_defaults.svh \
	  --run "make model, $(SIM) model --corner tt"

# The controller as sky130_fd_sc_hd cells for the whole-IP transistor run, built and never committed
CTRL := build/ctrl
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
ctrl:
	@mkdir -p $(CTRL)
	ln -sf $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(CTRL)/typical.lib
	yosys -q -l $(CTRL)/yosys.log tools/ctrl_synth.ys
	$(PYTHON) python/ctrlspice.py $(CTRL)/ankercharge_ctrl.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  $(CTRL)/ankercharge_ctrl.spice --source "tools/ctrl_synth.ys on rtl/ankercharge_ctrl.sv"

# doc/datasheet.rst and its curves in doc/datasheet from a signoff run. matplotlib is installed
# under build/ when python3 lacks it, and its cache is kept there, so the target also runs
# with an empty HOME.
RUN ?= build/signoff/ankercharge/spec
RUN_LABEL ?= signoff run in $(RUN)
PYLIB := $(abspath build/pylib)
PLOT_ENV := PYTHONPATH=$(PYLIB) MPLBACKEND=Agg MPLCONFIGDIR=$(abspath build/matplotlib)
datasheet:
	@$(PLOT_ENV) $(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --no-warn-conflicts --disable-pip-version-check \
	    --root-user-action=ignore --target $(PYLIB) matplotlib
	$(PLOT_ENV) $(PYTHON) tools/datasheet.py $(RUN) --label "$(RUN_LABEL)"
