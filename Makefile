# dulcet-biquad

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all logic layout test unit demo crossings clean

all: logic

logic: build/logic/dulcet_cal.vvp

build/logic/dulcet_cal.vvp: rtl/dulcet_cal.sv rtl/dulcet_cal_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

layout: build/layout/biquad_core.gds

# Magic leaves the resistor marker out of its GDS, so extblock.py adds it.
build/layout/biquad_core.gds: layout/biquad_core.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/biquad_core.tcl
	$(KLAYOUT_PYTHON) layout/extblock.py $@

unit: logic
	tclsh tests/test_ringdown.tcl
	iverilog -g2012 -o build/logic/tb.vvp rtl/dulcet_cal.sv tests/tb_dulcet_cal.sv
	vvp -n build/logic/tb.vvp

# The drawn core is built first, because both configurations simulate its extraction.
test: unit layout
	status=0; \
	signoff run signoff/dulcet.toml || status=1; \
	signoff run signoff/dulcet_core.toml || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

demo: logic
	signoff sim signoff/dulcet.toml top_cal --corner tt

# about 3.5 CPU hours, outside CI; the results are recorded in doc/corners.md
crossings: logic
	signoff run benches/crossings.toml

clean:
	rm -rf build
