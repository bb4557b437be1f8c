CORNER ?= tt
SIGNOFF_SIM = signoff sim signoff/bayfrac.toml
# Every Python step runs in a virtual environment under build/, because a system Python may be
# externally managed. The benches that signoff starts call python3, which PATH finds there.
SYSTEM_PYTHON ?= python3
VENV = build/venv
PYTHON = $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
LOGIC = rtl/sync_bit.sv rtl/reset_sync.sv rtl/edge_counter.sv rtl/word_crossing.sv rtl/registers.sv \
	rtl/lock_detect.sv rtl/sequencer.sv rtl/phase_cal.sv rtl/hkmash_core.sv rtl/hkmash.sv \
	rtl/requantizer.sv rtl/requantizer_first.sv rtl/fraction_path.sv rtl/bayfrac_cosim.sv rtl/bayfrac_logic.sv
LOGIC_TOPS = bayfrac_logic bayfrac_cosim requantizer_first

.PHONY: all deps build test pytest signoff loop osc pump hold divider retimer bias pfd whole logic bandcount plots tuning sta clean

all: deps build loop

deps: $(VENV)/ready

$(VENV)/ready:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy control matplotlib pytest
	touch $@

# BUILD
build: build/logic/bayfrac_cosim.vvp build/logic/bayfrac_logic.vvp
	for top in $(LOGIC_TOPS); do verilator --lint-only -Wall --top-module $$top $(LOGIC) || exit 1; done
	$(PYTHON) -c "from model import loop; [loop.build(name) for name in ('loop_model', 'loop_model_whole')]"

build/logic/bayfrac_cosim.vvp: $(LOGIC) benches/loop_logic.sv benches/loop_settle.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s bayfrac_cosim $(LOGIC)
	iverilog -g2012 -o build/logic/loop_logic.vvp -s loop_logic $(LOGIC) benches/loop_logic.sv
	iverilog -g2012 -o build/logic/loop_settle.vvp -s loop_settle $(LOGIC) benches/loop_logic.sv benches/loop_settle.sv

build/logic/bayfrac_logic.vvp: $(LOGIC)
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s bayfrac_logic $(LOGIC)

# TESTS
# The tests run beside the sign-off run at the benches' priority. At a low priority they got no
# core while twenty benches ran, and ran for ten minutes after them.
test: deps build
	$(MAKE) --no-print-directory -j2 pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# signoff starts the benches in the order of the locked rows, which puts the loop bench, the
# longest, behind 28 shorter runs. Twenty runs side by side start it within minutes, and it
# runs at a higher priority (benches/loop.py), so the others fill the idle cores.
SIGNOFF_RUNS = 20

signoff:
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run -j $(SIGNOFF_RUNS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, one corner
pump bias pfd whole hold logic retimer bandcount:
	$(SIGNOFF_SIM) $@ --corner $(CORNER) --out build/signoff/sim-$@-$(CORNER) -j 1

osc: osc-$(CORNER)

osc-%:
	$(SIGNOFF_SIM) osc --corner $* --out build/signoff/sim-osc-$* -j 1

# The retimer's whole program at five frequencies, about six hours of CPU a corner. The sign-off
# run has two benches in its place: divider, the divider alone at 1 GHz, and retimer, the taps and
# the DR11 words at the frequencies that bound each corner.
divider:
	$(SIGNOFF_SIM) divider_program --corner $(CORNER) --out build/signoff/sim-divider_program-$(CORNER) -j 1

# LOOP BENCH
# signoff sim prints nothing until the bench ends, so the bench's own log is followed meanwhile.
# Rows that the bench leaves unmeasured make signoff sim exit 1. signoff judges them, so the
# target fails only where the bench itself failed, which signoff reports in place of its figures.
LOOP_RUN = build/signoff/sim-loop-$(CORNER)
LOOP_DIR = $(LOOP_RUN)/spec/loop/$(CORNER)
LOOP_PLOT = build/plots/lock_transient-$(CORNER).png

loop:
	@rm -rf $(LOOP_RUN) $(LOOP_RUN).txt
	@mkdir -p build/signoff build/plots
	@echo "== loop bench at $(CORNER) by signoff sim, runs in $(LOOP_DIR)" >&2
	@echo "   the operating-point search takes minutes of CPU, the ten cycles on transistors more than an hour" >&2
	@$(SIGNOFF_SIM) loop --corner $(CORNER) --out $(LOOP_RUN) -j 1 >$(LOOP_RUN).txt 2>&1 & sim=$$!; \
	tail -F -n +1 -s 5 --pid=$$sim $(LOOP_DIR)/command.log 2>/dev/null | grep --line-buffered -v ' = ' >&2; \
	wait $$sim; echo "== signoff sim returned $$?, and judged the rows below"
	@echo "== signoff sim printed"; cat $(LOOP_RUN).txt
	@echo "== rows left unmeasured"; \
	sed -n 's/^row \([^,]*\), not measured.*/   \1/p' $(LOOP_RUN).txt | grep . || echo "   none"
	@if ! grep -Eq '^loop $(CORNER): [a-z0-9_]+=' $(LOOP_RUN).txt; then \
	  echo "== the loop bench did not run to its end, see $(LOOP_DIR)/command.log"; exit 1; fi
	@echo "== figures of the loop bench"; grep ' = ' $(LOOP_DIR)/command.log
	@$(PYTHON) doc/plots.py lock $(LOOP_DIR) --out $(LOOP_PLOT)
	@echo "== runs in $(LOOP_DIR), signoff's table in $(LOOP_RUN)/spec/table.md"

# PLOTS
# Renews doc/lock_transient.png from the last 'make loop'.
plots:
	$(PYTHON) doc/plots.py lock $(LOOP_DIR)

# Runs osc at three corners and renews doc/tuning_curves.png from their band tables.
TUNING_CORNERS = tt ss ff

tuning:
	$(MAKE) --no-print-directory -j2 $(addprefix osc-,$(TUNING_CORNERS))
	$(PYTHON) doc/plots.py tuning $(foreach corner,$(TUNING_CORNERS),build/signoff/sim-osc-$(corner)/spec/osc/$(corner))

# TIMING
# Synthesis and OpenSTA at ss. The target fails when a step fails or a figure
# is missing, and reports negative slack without failing.
sta:
	PYTHON=$(PYTHON) flow/sta.sh $(LOGIC)

clean:
	rm -rf build
