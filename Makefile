CONFIG := signoff/rodwell_bias.toml
IVERILOG ?= iverilog
PYTHON ?= /usr/bin/python3

.PHONY: all build sim trim rtl-test test clean

all: build

build: build/rodwell_trim_cosim.vvp

build/rodwell_trim_cosim.vvp: rtl/rodwell_trim_cosim.sv rtl/rodwell_trim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s rodwell_trim_cosim $^

build/rodwell_trim_tb.vvp: tb/rodwell_trim_tb.sv rtl/rodwell_trim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s tb $^

# self-checking rtl testbench: normal, aborted and repeated trims, reset
rtl-test: build/rodwell_trim_tb.vvp
	vvp -n $< > build/rodwell_trim_tb.log
	tail -3 build/rodwell_trim_tb.log
	grep -qx 'failures = 0' build/rodwell_trim_tb.log

# whole circuit with its trim logic, typical corner
sim: build
	signoff sim $(CONFIG) trim --corner typical --samples 0

# trim bench at the three corners
trim: build
	for corner in typical slow fast; do signoff sim $(CONFIG) trim --corner $$corner || exit 1; done

# every configuration in signoff/, and the pending list whatever the verdict
test: build rtl-test
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
