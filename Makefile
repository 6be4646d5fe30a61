CONFIG := signoff/adc.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := converter residue noise comparator trim offstate startup

.PHONY: all rtl test signoff pending $(BENCHES) clean

all: rtl

rtl: build/rtl/adc_ctrl.vvp

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv benches/adc_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
