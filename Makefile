# dulcet-biquad

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all logic layout test unit demo crossings extraction wiring freq-reach clean

all: logic

logic: build/logic/dulcet_cal.vvp

build/logic/dulcet_cal.vvp: rtl/dulcet_cal.sv rtl/dulcet_cal_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

layout: build/layout/biquad_core.gds

# Magic leaves the resistor marker out of its GDS, so extblock.py adds it.
# The layout reads its sizes from the schematic, so a netlist change redraws it.
build/layout/biquad_core.gds: layout/biquad_core.tcl layout/extblock.py spice/ota_cell.spice spice/biquad_net.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/biquad_core.tcl
	$(KLAYOUT_PYTHON) layout/extblock.py $@

unit: logic
	tclsh tests/test_ringdown.tcl
	tclsh tests/test_datasheet_table.tcl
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

# wiring capacitance of the drawn core against its budget
wiring: layout
	signoff extract signoff/dulcet_core.toml biquad_net
	tclsh layout/wiring.tcl build/extracted/biquad_net.spice

# lock code at every combination of devices, passives, supply and temperature, about 8 CPU minutes
freq-reach:
	tclsh scripts/freq_reach.tcl

# top_cal and ota_loop on the extraction of the drawn core at the three corners, outside CI;
# the figures and CPU time are recorded in doc/corners.md
extraction: logic layout
	/usr/bin/time -f "extraction: %e s wall, %U s user, %S s system" \
	  signoff sim benches/extraction.toml top_cal ota_loop --samples 0

clean:
	rm -rf build

.PHONY: flow logic-bench

# OpenROAD flow of dulcet_cal in build/flow, about two minutes on two threads
flow:
	tclsh flow/run_flow.tcl

# self-checking bench around the model and the reset test, in build/logic_bench
logic-bench:
	tclsh tests/logic_bench.tcl

.PHONY: plots datasheet-table

# Datasheet plots from runs at the typical corner outside CI, about 15 minutes. gnuplot must be
# installed. plot_response and plot_calibration stand in a copy of the configuration under build/, because no
# row uses them; the noise plot takes the CI bench core_noise from the same copy.
PLOT_BENCHES = plot_response core_noise plot_calibration

plots: logic layout
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }
	mkdir -p build/plots
	{ cat signoff/dulcet.toml; \
	  printf '\n[[bench]]\nname = "plot_response"\ndeck = "benches/core_response.sp"\n'; \
	  printf '\n[[bench]]\nname = "plot_calibration"\ndeck = "benches/top_cal.sp"\nminutes = 45\n'; \
	} > build/plots/plots.toml
	@for bench in $(PLOT_BENCHES); do \
	  start=$$(date +%s); \
	  signoff sim build/plots/plots.toml $$bench --corner tt || exit 1; \
	  echo "plots: $$bench took $$(( $$(date +%s) - start )) s"; \
	done
	tclsh scripts/plots.tcl

# The figure table of the datasheet, from the last whole signoff run
datasheet-table:
	tclsh scripts/datasheet_table.tcl build/signoff/dulcet/spec/values.csv

# Calibration in the real-number model over the detector offset, Qt and the three corners, and f0 and Q
# against both codes, about 8 CPU minutes; the results are written into doc/model.md
.PHONY: model-records
model-records: layout logic
	tclsh model/model_records.tcl
