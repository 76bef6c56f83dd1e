CONFIG := signoff/rodwell_bias.toml
IVERILOG ?= iverilog
PYTHON ?= /usr/bin/python3
# the kit's klayout module lives in this interpreter
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := rodwell_converter rodwell_startup rodwell_comparator rodwell_mirror rodwell_cascode rodwell_source
BENCHES := trim drift line rout compliance startup loop supply comparator leakage modechange source
CROSSINGS := slow_cold_high_supply fast_hot_low_supply slow_mos_low_res slow_mos_low_res_hot \
             fast_mos_high_res fast_mos_high_res_cold

.PHONY: all build layout pex sim trim crossings schematic mismatch vbg-down rtl-test model-check logic flow datasheet test clean

all: build layout

build: build/rodwell_trim_cosim.vvp

build/rodwell_trim_cosim.vvp: rtl/rodwell_trim_cosim.sv rtl/rodwell_trim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s rodwell_trim_cosim $^

build/rodwell_trim_tb.vvp: tb/rodwell_trim_tb.sv rtl/rodwell_trim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s tb $^

# every block's gds, and the macro with its lef
layout: $(DRAWN:%=build/layout/%.gds) build/layout/rodwell_bias.gds

$(DRAWN:%=build/layout/%.gds) &: layout/core.py ip/rodwell_cascode.spice
	$(PYTHON_EXE) layout/core.py

build/layout/rodwell_bias.gds: layout/top.py $(DRAWN:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/top.py

# extracted netlists of the drawn blocks and the macro, capacitance only
pex: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/rodwell_macro.toml rodwell_bias

# self-checking rtl testbench: normal, aborted and repeated trims, reset
rtl-test: build/rodwell_trim_tb.vvp
	vvp -n $< > build/rodwell_trim_tb.log
	tail -3 build/rodwell_trim_tb.log
	grep -qx 'failures = 0' build/rodwell_trim_tb.log

# model against the transistors at one corner, make model-check CORNER=slow for another
CORNER ?= typical
model-check: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# trim logic around the model, and the reset test
logic:
	signoff sim $(CONFIG) logic --corner typical

# rodwell_trim through the stock OpenROAD flow on sky130hd
flow:
	signoff sim $(CONFIG) flow --corner typical

# datasheet from the last whole run of the models configuration, and the model for the long sweeps
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/rodwell_bias

# whole circuit with its trim logic, typical corner
sim: build layout
	signoff sim $(CONFIG) trim --corner typical --samples 0

# trim bench at the three corners
trim: build layout
	for corner in typical slow fast; do signoff sim $(CONFIG) trim --corner $$corner || exit 1; done

# every bench once at the crossings of the ranges, the six crossings side by side, outside CI
crossings: build layout
	rm -rf build/crossings && mkdir -p build/crossings
	status=0; pids=""; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(BENCHES) mirror cascode converter startup_release vbg_down \
	    --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CROSSINGS); do tail -n 1 build/crossings/$$corner.log; done; exit $$status
	$(PYTHON) doc/crossings.py build/crossings

# every bench of the whole circuit on the schematic, at every corner without mismatch, recorded in
# doc/schematic_values.csv for the datasheet's schematic column; outside CI
schematic: build
	signoff sim $(CONFIG) $(BENCHES) --schematic --samples 0 --out build/schematic
	$(PYTHON) doc/datasheet.py --record schematic_values.csv build/schematic

# the project's mismatch rows of the whole circuit, 30 samples a corner, recorded in doc/mismatch_values.csv for the
# datasheet; outside CI, since they would take make test past 30 minutes
mismatch: build layout
	signoff sim benches/mismatch.toml drift loop -j 8 --out build/mismatch
	$(PYTHON) doc/datasheet.py --record mismatch_values.csv build/mismatch

# the outputs while vbg is held at 0 V, at every corner, outside CI
vbg-down: build layout
	for corner in typical slow fast $(CROSSINGS); do \
	  signoff sim benches/crossings.toml vbg_down --corner $$corner --samples 0 --out build/vbg_down/$$corner || exit 1; \
	done

# the whole circuit's configuration on eight workers, beside the blocks' and the macro's one after another on two and
# the tests of the measurement code, so that about ten simulations at most share the machine's memory; each log
# is printed whole when all have ended, then the datasheet and the pending list whatever the verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

test: build layout rtl-test
	rm -rf build/test && mkdir -p build/test
	status=0; pids=""; \
	signoff run $(CONFIG) -j 8 > build/test/rodwell_bias.log 2>&1 & pids="$$pids $$!"; \
	( blocks=0; for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config -j 2 > build/test/$$(basename $$config .toml).log 2>&1 || blocks=1; done; \
	  exit $$blocks ) & pids="$$pids $$!"; \
	$(PYTHON) -m pytest -q -n 4 tests > build/test/pytest.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/test/pytest.log $(CONFIGS:signoff/%.toml=build/test/%.log); do cat $$log; done; \
	$(MAKE) datasheet || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
