CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout layout-png model tune test unit signoff pending clean sensitivity mismatch200

all: test

# Every signoff sim reads the schematic, which includes the typed-out arrays
ARRAYS := circuit/dac_arrays.spice

$(ARRAYS): circuit/dac_arrays.tcl
	tclsh circuit/dac_arrays.tcl

netlist:
	tclsh circuit/dac_arrays.tcl
	@git diff --quiet -- circuit/dac_arrays.spice || { echo "circuit/dac_arrays.spice differs from what circuit/dac_arrays.tcl types out"; exit 1; }

# KLayout scripts in Python, since KLayout has no Tcl binding
KLAYOUT := KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz

# The macro reads the core's GDS, so a patched core always reaches the macro too.
layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/sylvect_core.py -rd out=build/gds/sylvect_core.gds
	$(KLAYOUT) -r layout/sylvect.py -rd core=build/gds/sylvect_core.gds -rd out=build/gds/sylvect.gds

layout-png: layout
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=build/gds/sylvect_core.gds -rd png=doc/layout.png
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=build/gds/sylvect.gds -rd png=doc/macro.png -rd layers=macro

# LEF abstract, every routing layer obstructed over the whole cell but the pins
.PHONY: lef
LEF_CELL ?= sylvect
MAGIC := magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: layout
	GDS=build/gds/$(LEF_CELL).gds CELL=$(LEF_CELL) LEF=build/lef/$(LEF_CELL).lef $(MAGIC) layout/lef.tcl </dev/null

# Loop logic for ngspice's d_cosim: the product's windows, and the bench's shorter ones (a bench has no
# noise). The waits and the READY wait are the product's in both.
RTL := $(wildcard rtl/*.sv)
.PHONY: rtl
rtl: build/rtl/sylvect_fll build/rtl/sylvect_fll_bench build/rtl/sylvect_fll_quick

build/rtl/sylvect_fll: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s sylvect_fll_cosim -o $@ $(RTL)

build/rtl/sylvect_fll_bench: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s sylvect_fll_cosim -P sylvect_fll_cosim.WINDOW=2 -P sylvect_fll_cosim.PAIRS=2 -o $@ $(RTL)

# The idle bench's image also waits only 24 cycles for READY and 2 periods after a code change, so that
# a search is under way within a few microseconds.
build/rtl/sylvect_fll_quick: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s sylvect_fll_cosim -P sylvect_fll_cosim.WINDOW=2 -P sylvect_fll_cosim.PAIRS=2 \
		-P sylvect_fll_cosim.READY_WAIT=24 -P sylvect_fll_cosim.WAIT_STEP=0 -o $@ $(RTL)

# Outside CI. Locks of the filter with its loop at three targets, and one decision each side of f0 at
# codes 0, 8 and 15, on the schematic: a clocked loop around the extracted macro runs about five times
# slower still.
.PHONY: lock balance
lock: layout rtl $(ARRAYS)
	signoff sim signoff/sylvect.toml lock --corner tt --schematic --at target=1.45e6,1.5e6,1.55e6 -j 3 \
		--out build/signoff/lock

balance: layout build/rtl/fll_fixed_0 build/rtl/fll_fixed_8 build/rtl/fll_fixed_15 $(ARRAYS)
	for code in 0 8 15; do \
		signoff sim signoff/sylvect.toml balance_code$$code --corner tt --schematic --at side=-1,1 -j 2 \
			--out build/signoff/balance_code$$code || exit 1; \
	done

# Outside CI: decisions back to back at a fixed code, for the balance bench
build/rtl/fll_fixed_%: $(RTL) bench/fll_fixed_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s fll_fixed_cosim -P fll_fixed_cosim.CODE=$* -P fll_fixed_cosim.WINDOW=2 -o $@ \
		$(RTL) bench/fll_fixed_cosim.sv

# Verilog-A VCII for the model bench and the long sweeps
model: build/model/sylvect_vcii.osdi

build/model/sylvect_vcii.osdi: model/sylvect_vcii.va
	mkdir -p build/model
	openvaf model/sylvect_vcii.va -o $@

tune: layout $(ARRAYS)
	signoff sim signoff/sylvect.toml tune --corner tt

unit:
	tclsh tests/run.tcl

signoff: layout lef model rtl $(ARRAYS)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

test: netlist layout model unit rules-test rules pending signoff

# Outside CI. sigma of f0 with mismatch on in one group of devices at a time, at the two coverage corners.
sensitivity: $(ARRAYS)
	signoff sim signoff/sylvect.toml sensitivity --schematic --corner fast_cold --samples 40 -j 3 --out build/signoff/sensitivity_fast_cold
	signoff sim signoff/sylvect.toml sensitivity --schematic --corner slow_hot --samples 40 -j 3 --out build/signoff/sensitivity_slow_hot

# Outside CI. The two coverage rows with 200 mismatch samples each.
mismatch200: layout $(ARRAYS)
	signoff sim signoff/sylvect.toml cover_code0 --corner fast_cold --samples 200 -j 3 --out build/signoff/mismatch200_code0
	signoff sim signoff/sylvect.toml cover_code15 --corner slow_hot --samples 200 -j 3 --out build/signoff/mismatch200_code15

# Outside CI. THD against input level on the model at every corner, with one transistor point each at tt.
.PHONY: sweeps
sweeps: layout model $(ARRAYS)
	rm -rf build/sweeps
	mkdir -p build/sweeps
	echo "make sweeps, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)" > build/sweeps/run.txt
	@status=0; \
	for corner in tt slow_cold fast_hot slow_hot fast_cold; do echo $$corner; done | \
		xargs -P 5 -I CORNER signoff sim signoff/sylvect.toml sweeps --corner CORNER --out build/sweeps/CORNER || status=1; \
	tclsh doc/sweeps.tcl || status=1; \
	exit $$status

# Outside CI. Block benches and tune at the crossings of crossings/sylvect_crossings.toml, four at a time.
.PHONY: crossings
crossings: layout $(ARRAYS)
	rm -rf build/crossings
	mkdir -p build/crossings
	echo "make crossings, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)" > build/crossings/run.txt
	@status=0; \
	for corner in $$(sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' crossings/sylvect_crossings.toml); do \
		for bench in dac_block current_buffer_block voltage_buffer_block tune; do echo $$corner $$bench; done; \
	done | xargs -n 2 -P 4 tclsh crossings/run.tcl || status=1; \
	tclsh crossings/table.tcl || status=1; \
	exit $$status

# LU.b and the wide-metal spacing, measured by our own script on the drawn core and on the macro
.PHONY: rules rules-test
rules: layout
	$${PYTHON_EXE:-python3} layout/rules.py build/gds/sylvect_core.gds sylvect_core
	$${PYTHON_EXE:-python3} layout/rules.py build/gds/sylvect.gds sylvect

rules-test:
	$${PYTHON_EXE:-python3} tests/test_rules.py

clean:
	rm -rf build

# Outside CI. The datasheet's benches on the extracted macro, three at a time on two threads each, and
# the plots in doc/img. thd_sweep.png needs build/sweeps/thd.txt from 'make sweeps', and gnuplot
# stops with an error, after the other plots, until it exists.
CORNERS := tt,slow_cold,fast_hot,slow_hot,fast_cold
.PHONY: datasheet
datasheet: layout $(ARRAYS)
	rm -rf build/datasheet
	mkdir -p build/datasheet doc/img
	echo "make datasheet, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)" > build/datasheet/run.txt
	printf '%s\n' "conditions fast_cold,slow_hot" "code_step tt,slow_cold" "tune $(CORNERS)" \
		"noise $(CORNERS)" "psrr $(CORNERS)" "responses $(CORNERS)" "power tt" "startup_wave tt" | \
		xargs -P 3 -L 1 sh -c 'signoff sim signoff/sylvect.toml $$0 --corner $$1 -j 2 --out build/datasheet/$$0 \
			> build/datasheet/$$0.log 2>&1 || { echo "$$0 failed, see build/datasheet/$$0.log"; exit 255; }'
	gnuplot doc/plots/datasheet.gp
