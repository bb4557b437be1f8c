CORNER ?= tt
SIGNOFF_SIM = signoff sim signoff/bayfrac.toml
PYTHON ?= python3
LOGIC = rtl/sync_bit.sv rtl/reset_sync.sv rtl/edge_counter.sv rtl/word_crossing.sv rtl/registers.sv \
	rtl/lock_detect.sv rtl/sequencer.sv rtl/phase_cal.sv rtl/hkmash_core.sv rtl/hkmash.sv \
	rtl/requantizer.sv rtl/requantizer_first.sv rtl/retimer_word.sv rtl/bayfrac_cosim.sv rtl/bayfrac_logic.sv
LOGIC_TOPS = bayfrac_logic bayfrac_cosim requantizer_first

.PHONY: all deps build test pytest signoff loop osc pump hold divider bias pfd whole logic plots clean

all: deps build loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy control matplotlib pytest

# BUILD
build: build/logic/bayfrac_cosim.vvp build/logic/bayfrac_logic.vvp
	for top in $(LOGIC_TOPS); do verilator --lint-only -Wall --top-module $$top $(LOGIC) || exit 1; done

build/logic/bayfrac_cosim.vvp: $(LOGIC) benches/loop_settle.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s bayfrac_cosim $(LOGIC)
	iverilog -g2012 -o build/logic/loop_settle.vvp -s loop_settle $(LOGIC) benches/loop_settle.sv

build/logic/bayfrac_logic.vvp: $(LOGIC)
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s bayfrac_logic $(LOGIC)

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
loop osc pump bias pfd whole logic:
	$(SIGNOFF_SIM) $@ --corner $(CORNER) --out build/signoff/sim-$@-$(CORNER) -j 1

divider:
	$(SIGNOFF_SIM) divider_full --corner $(CORNER) --out build/signoff/sim-$@-$(CORNER) -j 1

# Renews doc/lock_transient.png from the last 'make loop'.
plots:
	$(PYTHON) doc/plots.py build/signoff/sim-loop-$(CORNER)/spec/loop/$(CORNER)

hold:
	$(PYTHON) benches/hold.py --corner $(CORNER)

clean:
	rm -rf build
