# LOGIC LINT
# Both tops are linted with every warning on, so the co-simulation shell is covered too.
.PHONY: lint logic logic_reset

lint:
	verilator --lint-only -Wall --top-module clearshuffle_logic $(RTL)
	verilator --lint-only -Wall --top-module clearshuffle_cosim rtl/clearshuffle_cosim.sv $(RTL)

# LOGIC BENCHES
logic:
	bash benches/logic.sh

logic_reset:
	bash benches/logic_reset.sh
