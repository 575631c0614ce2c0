PYTHON ?= python3
CONFIG := signoff/kemfracsyn.toml
CORNER ?= tt

COSIM := build/cosim/mash_cosim.so
MODEL := build/model/vco.osdi build/model/vcodiv.osdi build/model/divider.so
LOCK := build/cosim/logic_cosim.so build/model/vcoband.osdi

.PHONY: all test loop loop-whole vco-startup tuning model logic pump-table signoff lint clean

all: $(COSIM) $(MODEL) $(LOCK)

$(COSIM): rtl/mash.sv rtl/mash_cosim.sv model/cosim.py
	$(PYTHON) -m model.cosim

$(MODEL) &: model/vco.va model/vcodiv.va model/divider.sv model/behavioural.py $(COSIM)
	$(PYTHON) -m model.behavioural --build

$(LOCK) &: $(wildcard rtl/*.sv) rtl/pump_table.svh model/vcoband.va model/cosim.py $(MODEL)
	$(PYTHON) -m model.locktime --build

# unit tests of the measurement code and the logic
test: all lint
	$(PYTHON) -m pytest -q tests/

LOGIC_RTL := rtl/kemfracsyn_logic.sv rtl/registers.sv rtl/sequencer.sv rtl/band_search.sv \
	rtl/lock_detect.sv rtl/word_capture.sv rtl/synchronizer.sv rtl/reset_sync.sv rtl/mash.sv
NO_LATCHES := select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_*

lint:
	verilator --lint-only -Wall rtl/mash.sv
	yosys -q -p "read_slang rtl/mash.sv; synth -top mash; check -assert"
	verilator --lint-only -Wall -Irtl --top-module kemfracsyn_logic $(LOGIC_RTL)
	verilator --lint-only -Wall -Irtl --top-module logic_cosim rtl/logic_cosim.sv $(LOGIC_RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(LOGIC_RTL); synth -top kemfracsyn_logic; check -assert; $(NO_LATCHES)"
	TMPDIR=/tmp yosys -q -p "read_slang rtl/logic_cosim.sv $(LOGIC_RTL); synth -top logic_cosim; check -assert; $(NO_LATCHES)"

# the loop bench at one corner: settling run, model run and ten transistor cycles
# signoff sim keeps the bench's output in command.log, so the target follows its progress lines there;
# it exits non-zero while a row is unmet or unmeasured, so the target prints its table and goes on
# to the plot, which fails if the run made none
SIM := build/signoff/loop-$(CORNER)
RUN := $(SIM)/spec/loop/$(CORNER)
loop: all
	@mkdir -p build
	@rm -f $(RUN)/command.log
	@signoff sim $(CONFIG) loop --corner $(CORNER) --out $(SIM) > build/loop-$(CORNER).log 2>&1 & sim=$$!; \
	tail --pid=$$sim -n +1 -F $(RUN)/command.log 2>/dev/null | grep --line-buffered '^loop: '; \
	wait $$sim || echo "signoff sim: a row of the loop bench is unmet or not measured"; \
	cat build/loop-$(CORNER).log
	test -f $(RUN)/lock.png
	mkdir -p doc/plots
	cp $(RUN)/lock.png doc/plots/lock_$(CORNER).png

# the whole loop on transistors for 9 us past the pump's enable, after `make loop` at the
# same corner; it takes three to four hours of CPU, beyond the sign-off's budget
loop-whole: all
	test -f $(RUN)/header.spice
	SIGNOFF_HEADER=$(RUN)/header.spice SIGNOFF_NETLIST=$(RUN)/cells.spice SIGNOFF_DIR=build/whole/$(CORNER) \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(RUN)/header.spice) $(PYTHON) -m bench.loop --whole
	cp build/whole/$(CORNER)/lock_whole.png doc/plots/lock_whole_$(CORNER).png

# the oscillator's start-up from enable at one corner, after a blocks run at the same corner
vco-startup:
	test -f $(BLOCKS)/$(CORNER)/header.spice
	SIGNOFF_HEADER=$(BLOCKS)/$(CORNER)/header.spice SIGNOFF_NETLIST=$(BLOCKS)/$(CORNER)/cells.spice \
	SIGNOFF_DIR=build/vco-startup/$(CORNER) $(PYTHON) -m bench.vco --startup

# the tuning curves of every band from a blocks run at the same corner
tuning:
	test -f $(BLOCKS)/$(CORNER)/vco/vco_table.csv
	mkdir -p doc/plots
	$(PYTHON) -m bench.vco --plot $(BLOCKS)/$(CORNER) doc/plots/tuning_$(CORNER).png

# the logic bench: the logic around a behavioural PLL, and its reset test in Icarus
logic:
	signoff sim $(CONFIG) logic --corner tt

# the pump table, centred on a blocks run at tt and checked at the corners after it
# (about 40 minutes for three); a missed row does not stop the target, missing figures do
PUMP_CORNERS ?= tt ss ff
BLOCKS := build/signoff/kemfracsyn.sim.blocks/spec/blocks
pump-table:
	for corner in $(PUMP_CORNERS); do \
	  signoff sim $(CONFIG) blocks --corner $$corner; \
	  rm -rf build/pump-table/$$corner && mkdir -p build/pump-table/$$corner/vco && \
	  cp $(BLOCKS)/$$corner/command.log $(BLOCKS)/$$corner/header.spice build/pump-table/$$corner/ && \
	  cp $(BLOCKS)/$$corner/vco/vco_table.csv build/pump-table/$$corner/vco/ || exit 1; \
	done
	$(PYTHON) -m model.pumptable $(addprefix build/pump-table/,$(PUMP_CORNERS))

# the behavioural loop alone
model: all
	$(PYTHON) -m model.behavioural

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
