SIGNOFF_CONFIG := signoff/dewtrip.toml
DEBIAN_PACKAGES := tclsh:tcl patch:patch rsync:rsync tcldocstrip:tcllib

.PHONY: all setup test tt layout crossings signoff lock clean equivalence flow logic plots trim-check window-check

all: test

# Debian packages that the benches and tests call, and the design machine's own tools
setup:
	@missing=""; for pair in $(DEBIAN_PACKAGES); do \
	    command -v $${pair%%:*} >/dev/null 2>&1 || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for tool in ngspice signoff magic iverilog vvp yosys openroad klayout; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# measurement and search tests
test: setup
	mkdir -p build
	tclsh tests/all.tcl

# the whole circuit at the typical corner: release level on the 1 ms ramp, falling level after it
tt: setup layout
	signoff sim $(SIGNOFF_CONFIG) function --corner tt

# the drawn core: reference, ladder and duplicator as GDS in build/layout
layout: setup
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl > core.log 2>&1 \
	    || { tail -n 30 core.log; exit 1; }
	@for cell in $${LAYOUT_BLOCKS:-reference ladder duplicator}; do \
	    [ -s build/layout/dewtrip_$$cell.gds ] || { echo "layout: dewtrip_$$cell.gds was not written" >&2; tail -n 30 build/layout/core.log; exit 1; }; \
	done

# the decoder's cell netlist against its SystemVerilog source
equivalence: setup
	tclsh rtl/equivalence.tcl

# the decoder through the stock OpenROAD flow in build/flow, timed at the slow and fast corners
flow: setup
	tclsh flow/run.tcl

# the decoder's self-checking bench and reset test around the real-number model
logic: setup
	tclsh bench/logic.tcl

# datasheet plots from the last whole sign-off run, outside CI
plots: setup
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh doc/plot.tcl build/signoff/dewtrip

signoff: setup layout
	mkdir -p build
	signoff run $(SIGNOFF_CONFIG)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := reference_block ladder_unit duplicator_column divider_track comparator_block detector_block output_block selector_block bias
CROSSING_CORNERS := ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low
crossings: setup
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 3 -I {} sh -c \
	    'signoff sim bench/crossings.toml {} --corner $(CROSSING_CORNERS) --samples 0 > build/crossings/{}.log 2>&1; echo "{}: exit $$?" >> build/crossings/{}.log'
	@tail -n 4 build/crossings/*.log

# the tester's code against a sixteen-code trim at 27 C at every corner, outside CI
TRIM_CORNERS := tt ss_cold ff_hot
trim-check: setup layout
	mkdir -p build/trim-check
	printf '%s\n' $(TRIM_CORNERS) | xargs -P 3 -I {} sh -c \
	    'signoff sim $(SIGNOFF_CONFIG) trim_check --corner {} --out build/trim-check/{} > build/trim-check/{}.log 2>&1; echo "{}: exit $$?" >> build/trim-check/{}.log'
	@tail -n 4 build/trim-check/*.log

# range and drift at ss_cold with every window 20 mV higher than in the sign-off, outside CI
window-check: setup layout
	mkdir -p build/window-check
	for bench in range drift; do \
	    ( signoff sim $(SIGNOFF_CONFIG) $$bench --corner ss_cold --samples 0 --out build/window-check/$${bench}_0 > build/window-check/$${bench}_0.log 2>&1 & \
	      DEWTRIP_CENTRE_SHIFT_MV=20 signoff sim $(SIGNOFF_CONFIG) $$bench --corner ss_cold --samples 0 --out build/window-check/$${bench}_20 > build/window-check/$${bench}_20.log 2>&1 & \
	      wait ) & \
	done; wait
	@tail -n 3 build/window-check/*.log

lock:
	signoff lock

clean:
	rm -rf build
