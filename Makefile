PYTHON := build/venv/bin/python
LOGIC_SOURCES := rtl/johnson_counter.sv rtl/conversion_ctrl.sv rtl/garvi_logic.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v20_27
SIM_OPTIONS ?=

.PHONY: all venv logic unit typical codedensity test

all: venv logic

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

logic: build/logic/garvi_logic.so

# vlnggen names the library after the first source ending in .v, so the wrapper
# is linked in under that name (Verilator reads every file as SystemVerilog).
# The -- keeps ngspice from taking Verilator's options as its own.
build/logic/garvi_logic.so: $(LOGIC_SOURCES)
	rm -rf build/logic
	mkdir -p build/logic
	ln -s $(CURDIR)/rtl/garvi_logic.sv build/logic/garvi_logic.v
	cd build/logic && ngspice -- vlnggen -Wall --top-module garvi_logic $(addprefix $(CURDIR)/,$(filter-out rtl/garvi_logic.sv,$(LOGIC_SOURCES))) garvi_logic.v >vlnggen.log 2>&1
	test -f $@ || { cat build/logic/vlnggen.log; exit 1; }

unit: venv
	$(PYTHON) -m pytest -q tests

typical: venv logic
	signoff sim signoff/garvi.toml typical --corner tt_1v20_27 $(SIM_OPTIONS)

# The density is printed whenever the bench gets as far as writing it, because signoff sim also fails
# while rows that the bench feeds are not met or not yet measured; signoff's status is returned after it.
codedensity: venv
	rm -rf build/codedensity/$(CORNER)
	@status=0; \
	signoff sim signoff/garvi.toml vernier --corner $(CORNER) --samples 0 --out build/codedensity/$(CORNER) $(SIM_OPTIONS) || status=$$?; \
	density=build/codedensity/$(CORNER)/spec/vernier/$(CORNER)/density.json; \
	if [ -f $$density ]; then $(PYTHON) -m garvi.density $$density || status=1; \
	else echo "codedensity: the vernier bench wrote no code density at $(CORNER)" >&2; [ $$status -ne 0 ] || status=1; fi; \
	exit $$status

test: unit logic
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending
