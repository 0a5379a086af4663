# Furlo build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := furlo_ldo furlo_bias furlo_core furlo_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all schematics netlists seq test sim-top signoff clean

all: netlists seq

netlists: $(NETLISTS)

schematics:
	$(PYTHON) xschem/gen/build.py

build/netlist/%.spice: xschem/%.sch scripts/netlist_sch.sh
	scripts/netlist_sch.sh $*

seq: build/seq/furlo_seq.spice

build/seq/furlo_seq.v: rtl/furlo_seq.sv rtl/synth.ys
	mkdir -p build/seq
	sed -e 's|{LIB}|$(STDCELL_LIB)|g' -e 's|{OUT}|$(abspath $@)|g' rtl/synth.ys > build/seq/synth.ys
	cd rtl && yosys -q -l ../build/seq/yosys.log -s ../build/seq/synth.ys

build/seq/furlo_seq.spice: build/seq/furlo_seq.v rtl/verilog_to_spice.py
	$(PYTHON) rtl/verilog_to_spice.py $< $(STDCELL_SPICE) $@

test:
	$(PYTHON) -m pytest -q tests

sim-top: all
	signoff sim signoff/furlo.toml top --corner tt

signoff: all
	signoff run signoff/furlo.toml

clean:
	rm -rf build
