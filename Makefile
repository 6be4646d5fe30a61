CONFIG := signoff/adc.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := converter residue noise comparator trim offstate startup switch clockgen loop opamp_hold capture mismatch logic model agreement

.PHONY: all rtl layout test signoff crossings times pending flow $(BENCHES) clean

all: rtl layout

rtl: build/rtl/adc_ctrl.vvp build/rtl/adc_ctrl.so

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv benches/adc_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the converter bench's controller, verilated for d_cosim
build/rtl/adc_ctrl.so: benches/adc_ctrl.vlt benches/adc_ctrl_cosim.sv rtl/adc_ctrl.sv
	rm -rf build/rtl/verilated
	mkdir -p build/rtl/verilated
	cd build/rtl/verilated && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	mv build/rtl/verilated/.so $@

layout:
	$(PYTHON) layout/core_layout.py build/gds

test:
	$(PYTHON) -m pytest -q tests

$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: rtl layout
	signoff run $(CONFIG)

# each block's shortest bench at the crossings, outside the sign-off; writes doc/crossings.rst
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

# CPU time of each bench at tt, extracted and schematic, into the README; CI_LOG is the log of
# `time .ci/run` and CI_RUN names that run
times: rtl layout
	$(PYTHON) scripts/bench_times.py --run "$(RUN)" $(if $(CI_LOG),--ci-log $(CI_LOG) --ci-run "$(CI_RUN)")

# the controller through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) benches/flow.py --work build/flow

pending:
	@cat signoff/pending

clean:
	rm -rf build
