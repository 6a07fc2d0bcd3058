CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tune test unit signoff pending clean

all: test

tune:
	signoff sim signoff/sylvect.toml tune --corner tt

unit:
	tclsh tests/run.tcl

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit pending signoff

clean:
	rm -rf build
