CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist tune test unit signoff pending clean

all: test

netlist:
	tclsh circuit/dac_arrays.tcl
	@git diff --quiet -- circuit/dac_arrays.spice || { echo "circuit/dac_arrays.spice differs from what circuit/dac_arrays.tcl types out"; exit 1; }

tune:
	signoff sim signoff/sylvect.toml tune --corner tt

unit:
	tclsh tests/run.tcl

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: netlist unit pending signoff

clean:
	rm -rf build
