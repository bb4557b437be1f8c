CORNER ?= tt
SIGNOFF_SIM = signoff sim signoff/bayfrac.toml
PYTHON ?= python3
LOGIC = rtl/hkmash.sv rtl/requantizer.sv rtl/retimer_word.sv rtl/bayfrac_cosim.sv

.PHONY: all deps build test pytest signoff loop osc pump hold divider bias pfd whole plots clean

all: deps build loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy control matplotlib pytest

# BUILD
build: build/logic/bayfrac_cosim.vvp
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDPARAM --top-module bayfrac_cosim $(LOGIC)

build/logic/bayfrac_cosim.vvp: $(LOGIC) benches/loop_settle.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s bayfrac_cosim $(LOGIC)
	iverilog -g2012 -o build/logic/loop_settle.vvp -s loop_settle $(LOGIC) benches/loop_settle.sv

# TESTS
# The tests run beside the sign-off run, whose ten-cycle loop runs set its length.
test: deps build
	$(MAKE) --no-print-directory -j2 pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, one corner
loop osc pump bias pfd divider whole:
	$(SIGNOFF_SIM) $@ --corner $(CORNER) --out build/signoff/sim-$@-$(CORNER) -j 1

# Renews doc/lock_transient.png from the last 'make loop'.
plots:
	$(PYTHON) doc/plots.py build/signoff/sim-loop-$(CORNER)/spec/loop/$(CORNER)

hold:
	$(PYTHON) benches/hold.py --corner $(CORNER)

clean:
	rm -rf build
