# imatun: sizing, netlists, layouts and sign-off of the pulsegen cells

PYTHON := python3
VENV := .venv
BIN := $(VENV)/bin
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := pulsegen_delay pulsegen_nor pulsegen_bias pulsegen_ref pulsegen_driver pulsegen_shaper

.PHONY: install demo netlist netlist-pulsegen netlist-vcdl views gds extracted trim mc mc-long check-long signoff test clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

demo: install
	$(BIN)/imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff

# rebuilt from the committed sizing; signoff compares them with the committed views
netlist: netlist-pulsegen netlist-vcdl

netlist-pulsegen: install
	$(BIN)/imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff --root build/resized
	$(BIN)/python -m imatun.netlist sizing/pulsegen.json build/netlist
	$(BIN)/python -m imatun.pulsegen.benches sizing/pulsegen.json build/benches

netlist-vcdl: install
	$(BIN)/imatun size vcdl --taps 8 --frame 20n --root build/resized
	$(BIN)/python -m imatun.vcdl.cells sizing/vcdl.json build/netlist

# netlists and GDS again from the sizing file as it stands, for a planted fault that patches it
views:
	PYTHONPATH=. $(BIN)/python -m imatun.netlist sizing/pulsegen.json netlist
	$(MAKE) --no-print-directory gds

gds: $(CELLS:%=build/gds/%.gds) build/gds/pulsegen.gds

build/gds/%.gds: layout/%.tcl layout/devices.tcl sizing/pulsegen.json
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl > build/layout/$*.out 2>&1 || { tail -20 build/layout/$*.out; exit 1; }
	test -s $@

build/gds/pulsegen_bias.gds build/gds/pulsegen_shaper.gds: layout/resistors.tcl
build/gds/pulsegen_delay.gds build/gds/pulsegen_ref.gds: layout/starved.tcl

# the top cell places the subcells as their scripts saved them in build/layout
build/gds/pulsegen.gds: $(CELLS:%=build/gds/%.gds) layout/starved.tcl

# the delay line, from its own sizing file and outside make gds
VCDL_CELLS := vcdl_stage vcdl

.PHONY: gds-vcdl
gds-vcdl: $(VCDL_CELLS:%=build/gds/%.gds)

$(VCDL_CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl layout/devices.tcl layout/starved.tcl sizing/vcdl.json
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl > build/layout/$*.out 2>&1 || { tail -20 build/layout/$*.out; exit 1; }
	test -s $@

# the line places the stage as its script saved it in build/layout
build/gds/vcdl.gds: build/gds/vcdl_stage.gds

# signoff's extracted top cell, which imatun trim and imatun mc simulate
extracted: gds
	signoff extract signoff/pulsegen.toml pulsegen

# the trim table at tt, ss and ff and -40, 27 and 85 C
trim: install extracted
	$(BIN)/imatun trim pulsegen --target-fwhm 0.8n --corners all

# 40 mismatch samples, each trimmed on its own, with the one-worker benchmark
mc: install extracted
	$(BIN)/imatun mc pulsegen --runs 40 --seed 7 --benchmark

# 400 mismatch samples, outside CI
mc-long: install extracted
	$(BIN)/imatun mc pulsegen --runs 400 --seed 7

# the long simulated tests that make test leaves out, outside CI
check-long: install
	$(BIN)/python -m pytest -q -rxXs -m outside_ci

signoff: netlist gds gds-vcdl
	signoff run signoff/pulsegen.toml
	signoff run signoff/vcdl.toml

# Each step prints its wall time. pytest runs two test files at a time, so that one file's serial
# plain decks overlap another's simulations. The delay line is rebuilt and signed off while the
# generator's sizing reruns, whose evaluations leave a core idle; its GDS comes after the
# generator's, because both write device cells into build/layout.
test: install
	@start=$$(date +%s); status=0; $(BIN)/python -m pytest -q -n 2 --dist loadfile -rxXs -m 'not outside_ci' || status=$$?; \
	echo "=== pytest took $$(( $$(date +%s) - start )) s (the outside_ci tests are left out: make check-long)"; exit $$status
	rm -rf build/resized build/netlist build/benches build/gds build/test
	@start=$$(date +%s); status=0; mkdir -p build/test; \
	$(MAKE) --no-print-directory gds || status=$$?; \
	{ $(MAKE) --no-print-directory netlist-vcdl gds-vcdl && signoff run signoff/vcdl.toml; } > build/test/vcdl.log 2>&1 & line=$$!; \
	$(MAKE) --no-print-directory netlist-pulsegen || status=$$?; \
	echo "=== the generator's netlists and GDS took $$(( $$(date +%s) - start )) s"; \
	wait $$line || status=$$?; cat build/test/vcdl.log; \
	echo "=== the delay line's netlists, GDS and signoff, beside them, ended after $$(( $$(date +%s) - start )) s"; \
	exit $$status
	@start=$$(date +%s); status=0; signoff run signoff/pulsegen.toml || status=$$?; \
	echo "=== signoff of pulsegen took $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
