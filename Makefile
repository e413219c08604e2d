# ankercharge: benches through signoff, the charge-sum tests, and the recorded sweeps
CONFIG := signoff/ankercharge.toml
SIM := signoff sim $(CONFIG)
CORNERS := tt,ss_cold,ss_hot,ff_hot
BENCHES := transfer settle ota_dc loop startup noise clocks ron
RESULTS := results
TRANSFER_RUNS := build/signoff/ankercharge.sim.transfer/spec

.PHONY: typ test corners mc crossings timing stimulus signoff layout model

# the whole integrator at 1.8 V, 27 C, 5 MHz, 100 cycles
typ:
	$(SIM) transfer --corner tt --samples 0

test:
	python3 -m unittest discover -s tests -v

stimulus:
	python3 tests/cases/make_transfer_stimulus.py

# Each sweep writes its table to results/, failures too, and fails when a bench does.
corners:
	@mkdir -p $(RESULTS)/corners
	@status=0; for bench in $(BENCHES); do \
	  $(SIM) $$bench --corner $(CORNERS) --samples 0 > $(RESULTS)/corners/$$bench.log 2>&1 || status=1; \
	  cp build/signoff/ankercharge.sim.$$bench/spec/table.md $(RESULTS)/corners/$$bench.md 2>/dev/null || status=1; \
	  tail -n 20 $(RESULTS)/corners/$$bench.log; \
	done; exit $$status

mc:
	@mkdir -p $(RESULTS)/mc
	$(SIM) transfer --corner ss_cold --at cycles=32 --samples 20 > $(RESULTS)/mc/transfer.log 2>&1; \
	  status=$$?; cp $(TRANSFER_RUNS)/table.md $(RESULTS)/mc/transfer.md; tail -n 20 $(RESULTS)/mc/transfer.log; exit $$status

# the clock margins at ff, 0 C, 1.98 V, outside the locked corners
crossings:
	@mkdir -p $(RESULTS)/crossings
	$(SIM) clocks --corner ff_hot --at temp=0 --samples 0 > $(RESULTS)/crossings/clocks.log 2>&1; \
	  status=$$?; tail -n 20 $(RESULTS)/crossings/clocks.log; exit $$status

# CPU time of one whole-circuit transfer run at ss_cold
timing:
	@mkdir -p $(RESULTS)/timing
	/usr/bin/time -v $(SIM) transfer --corner ss_cold --samples 0 > $(RESULTS)/timing/transfer_ss_cold.log 2>&1; \
	  status=$$?; grep -E 'charge_error|User time|System time|Elapsed' $(RESULTS)/timing/transfer_ss_cold.log; exit $$status

signoff:
	signoff run $(CONFIG)

layout model:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
