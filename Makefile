CORNER ?= tt
SIGNOFF_SIM = signoff sim signoff/bayfrac.toml
PYTHON ?= python3
LOGIC = rtl/hkmash.sv rtl/requantizer.sv rtl/retimer_word.sv rtl/bayfrac_cosim.sv

.PHONY: all deps build test pytest signoff pending loop settle osc pump hold divider bias pfd whole clean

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
test: deps build pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/bayfrac.toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, one corner
loop osc pump divider bias pfd hold whole:
	$(SIGNOFF_SIM) $@ --corner $(CORNER) --out build/signoff/sim-$@-$(CORNER) -j 1

clean:
	rm -rf build
