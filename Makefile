# bazinj: build the co-simulated logic, run the benches through signoff, and test

SIGNOFF  ?= signoff
CONFIG   := signoff/bazinj.toml
TYP      := tt_1v8_27c
CORNERS  := tt_1v8_27c ss_1v62_0c ff_1v98_70c
CORNER   ?= $(TYP)
PYTHON   ?= python3
RTL      := rtl/sar_ctrl.sv rtl/sar_cosim.sv
COSIM    := build/rtl/sar_cosim.so

.PHONY: all rtl macro typ corners wake trim blocks test unit signoff clean

all: rtl

# Co-simulation library
# vlnggen names its output after the first .v file and has none here, so the result is renamed.
# Its shim reads at most 32 bits of a vector, and the port order it writes is checked against macro.py.
rtl: $(COSIM)

$(COSIM): $(RTL) benches/macro.py
	rm -rf build/rtl && mkdir -p build/rtl
	verilator --lint-only -Wall --top-module sar_cosim $(RTL)
	cd build/rtl && ngspice vlnggen -- --top-module sar_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f build/rtl/.so || { tail -20 build/rtl/vlnggen.log; exit 1; }
	mv build/rtl/.so $@
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,result,8,0)' 'VL_DATA(,control,26,0)' \
		| diff - build/rtl/_obj_dir/outputs.h
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,in,3,0)' | diff - build/rtl/_obj_dir/inputs.h

macro:
	$(PYTHON) benches/macro.py
	git diff --exit-code benches/bazinj_macro.spice

# Converter runs
typ: rtl
	$(SIGNOFF) sim $(CONFIG) dc --corner $(TYP)
	$(SIGNOFF) sim $(CONFIG) sine --corner $(TYP)
	$(PYTHON) -m bazinj.report build/signoff/bazinj.sim.dc/spec/dc/$(TYP) build/signoff/bazinj.sim.sine/spec/sine/$(TYP)

corners: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) dc --corner $$corner || exit 1; \
		$(PYTHON) -m bazinj.report build/signoff/bazinj.sim.dc/spec/dc/$$corner || exit 1; done

wake: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) wake --corner $$corner || exit 1; done

trim: rtl
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER)

# Block benches, each at the corner its review finding names
blocks:
	$(SIGNOFF) sim $(CONFIG) standby --corner ff_1v98_70c
	$(SIGNOFF) sim $(CONFIG) ci_cell --corner $(TYP)
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ci_sequence --corner $$corner || exit 1; done
	for corner in ss_1v62_0c ff_1v98_70c; do $(SIGNOFF) sim $(CONFIG) pulse_gen --corner $$corner || exit 1; done
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) cdac --corner $$corner || exit 1; done
	$(SIGNOFF) sim $(CONFIG) sample_switch --corner ff_1v98_70c
	$(SIGNOFF) sim $(CONFIG) comparator --corner ss_1v62_0c
	$(SIGNOFF) sim $(CONFIG) comparator_noise --corner $(TYP)
	for corner in ss_1v62_0c ff_1v98_70c; do $(SIGNOFF) sim $(CONFIG) power_switch --corner $$corner || exit 1; done

# What CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

# Layout of ci_dac, drawn from its netlist
.PHONY: layout layout-png

layout: build/layout/ci_dac.gds

build/layout/ci_dac.gds: layout/ci_dac.py spice/ci_dac.spice spice/ci_cell.spice spice/pulse_gen.spice
	$(PYTHON) layout/ci_dac.py $@

layout-png: build/layout/ci_dac.gds
	klayout -zz -r layout/ci_dac_png.py -rd gds=build/layout/ci_dac.gds -rd png=doc/ci_dac_layout.png
