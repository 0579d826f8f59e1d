# search logic benches and flow

.PHONY: logic-bench reset-test flow

# search logic around the channel model, every case file
logic-bench:
	bash tb/run_logic.sh

# unknown outputs after reset
reset-test:
	bash tb/run_reset.sh

# stock OpenROAD flow into build/flow
flow:
	bash flow/run.sh
