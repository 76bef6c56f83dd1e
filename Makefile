CONFIG := signoff/rodwell_bias.toml
IVERILOG ?= iverilog
PYTHON ?= /usr/bin/python3
# the kit's klayout module lives in this interpreter
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := rodwell_mirror rodwell_cascode rodwell_converter
CROSSINGS := slow_cold_high_supply fast_hot_low_supply slow_mos_low_res slow_mos_low_res_hot \
             fast_mos_high_res fast_mos_high_res_cold

.PHONY: all build layout pex sim trim crossings rtl-test model-check logic flow datasheet test clean

all: build layout

build: build/rodwell_trim_cosim.vvp

build/rodwell_trim_cosim.vvp: rtl/rodwell_trim_cosim.sv rtl/rodwell_trim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s rodwell_trim_cosim $^

build/rodwell_trim_tb.vvp: tb/rodwell_trim_tb.sv rtl/rodwell_trim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s tb $^

# drawn core: gds of the blocks in DRAWN
layout: $(DRAWN:%=build/layout/%.gds)

$(DRAWN:%=build/layout/%.gds) &: layout/core.py ip/rodwell_cascode.spice
	$(PYTHON_EXE) layout/core.py

# extracted netlists of the drawn blocks, capacitance only
pex: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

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

# every bench once at the crossings of the ranges, outside CI
crossings: build layout
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml trim drift line rout compliance startup loop supply comparator leakage modechange source mirror cascode \
	    --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	done

# every configuration in signoff/, and the pending list whatever the verdict
test: build layout rtl-test
	$(PYTHON) -m pytest -q -n 4 tests
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	$(MAKE) datasheet || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
