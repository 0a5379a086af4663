# Furlo build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := furlo_ldo furlo_bias furlo_core furlo_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlists seq layout test sim-top signoff crossed core-mismatch power-up clean

all: netlists seq layout

netlists: $(NETLISTS)

build/netlist/%.spice: $(wildcard xschem/*.sch xschem/*.sym) scripts/netlist_sch.sh
	scripts/netlist_sch.sh $*

seq: build/seq/furlo_seq.spice build/seq/furlo_seq_logic.spice

build/seq/furlo_seq.v: rtl/furlo_seq.sv rtl/synth.ys
	@echo "== synthesising the sequencer onto the kit's standard cells"
	mkdir -p build/seq
	sed -e 's|{LIB}|$(STDCELL_LIB)|g' -e 's|{OUT}|$(abspath $@)|g' rtl/synth.ys > build/seq/synth.ys
	cd rtl && yosys -q -l ../build/seq/yosys.log -s ../build/seq/synth.ys

build/seq/furlo_seq.spice: build/seq/furlo_seq.v rtl/verilog_to_spice.py
	$(PYTHON) rtl/verilog_to_spice.py $< $(STDCELL_SPICE) $@

# Gate-level netlist compiled for co-simulation in ngspice; the kit's timing
# checks are left out because Icarus does not take their ifnone paths
build/seq/furlo_seq.vvp: build/seq/furlo_seq.v rtl/furlo_seq_cosim.sv
	iverilog -g2012 -gno-specify -o $@ -s furlo_seq_cosim rtl/furlo_seq_cosim.sv build/seq/furlo_seq.v $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v 2> build/seq/iverilog.log || { cat build/seq/iverilog.log; exit 1; }

build/seq/furlo_seq_logic.spice: spice/furlo_seq_logic.spice.in build/seq/furlo_seq.vvp
	sed 's|@VVP@|$(abspath build/seq/furlo_seq.vvp)|' $< > $@

layout: build/layout/furlo_core.gds

# Magic leaves the resistor implant and EXTBlock layers out, so they are added afterwards
build/layout/furlo_core.gds: layout/furlo_core.tcl layout/mark_resistors.py
	@echo "== drawing furlo_core with Magic"
	mkdir -p build/layout
	rm -f build/layout/furlo_core_magic.gds
	LAYOUT_OUT=build/layout/furlo_core_magic.gds magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/furlo_core.tcl < /dev/null > build/layout/magic.log 2>&1
	$(KLAYOUT_PYTHON) layout/mark_resistors.py build/layout/furlo_core_magic.gds $@

deps:
	@echo "== installing the Python packages of requirements.txt"
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt

test: deps
	@echo "== running the tests of the measurement code"
	$(PYTHON) -m pytest -v tests

sim-top: deps all
	@echo "== simulating the whole macro at tt, sleep to ready and back (about 10 minutes of one core)"
	scripts/heartbeat.sh "top at tt" signoff sim signoff/furlo.toml top --corner tt

signoff: deps all
	scripts/heartbeat.sh "signoff run" signoff run signoff/furlo.toml

# Shortest bench of each block at the corners the locked set does not cross
CROSSED := ss_hot,ff_cold_low,ff_hot_low,ss_bcs,ff_wcs

# Every run is made even where an earlier one misses a row, and the target
# fails at the end if any did
crossed: deps all
	@status=0; \
	echo "== LDO loop, start-up, tuning and the nominal detector at $(CROSSED), outside CI (about 40 minutes on 4 cores)"; \
	scripts/heartbeat.sh "crossed corners" signoff sim -j 4 --samples 0 corners/crossed.toml ldo_loop startup tuning detector --corner $(CROSSED) --out build/crossed || status=1; \
	echo "== power-down current with the transistor sequencer at $(CROSSED), outside CI (about 25 minutes on 4 cores)"; \
	scripts/heartbeat.sh "crossed corners, sleep" signoff sim -j 4 corners/crossed.toml sleep --corner $(CROSSED) --out build/crossed_sleep || status=1; \
	echo "== the drawn detector at $(CROSSED), core rail at vddl, outside CI (about 10 minutes on 4 cores)"; \
	scripts/heartbeat.sh "crossed corners, drawn core" signoff sim -j 4 --samples 0 --at vcore_drop=0 corners/crossed_core.toml detector --corner $(CROSSED) --out build/crossed_core || status=1; \
	echo "== the drawn core's fine-tune spare at $(CROSSED), outside CI (about 20 minutes on 4 cores)"; \
	scripts/heartbeat.sh "crossed corners, drawn core spare" signoff sim -j 4 corners/crossed_core.toml core_spare --corner $(CROSSED) --out build/crossed_core_spare || status=1; \
	exit $$status

# The drawn detector's mismatch samples at the locked corners, outside CI
core-mismatch: deps all
	@echo "== 20 mismatch samples of the drawn detector at tt, ss_cold and ff_hot, outside CI (about 40 minutes on 8 cores)"
	scripts/heartbeat.sh "drawn detector mismatch" signoff sim -j 8 --samples 20 corners/core_mismatch.toml detector --corner tt,ss_cold,ff_hot --out build/core_mismatch

# First power-up from rails at zero, outside CI
power-up: deps all
	@echo "== power-up from rails at zero at tt, ss_cold and ff_hot, outside CI (about 35 minutes a corner, two at a time)"
	scripts/heartbeat.sh "power-up runs" signoff sim -j 2 corners/power_up.toml power_up power_up_leak --corner tt,ss_cold,ff_hot --out build/power_up

clean:
	rm -rf build
