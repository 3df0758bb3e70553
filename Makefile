# bazinj: build the co-simulated logic, run the benches through signoff, and test

SIGNOFF  ?= signoff
CONFIG   := signoff/bazinj.toml
TYP      := tt_1v8_27c
CORNERS  := tt_1v8_27c ss_1v62_0c ff_1v98_70c
CORNER   ?= $(TYP)
PYTHON   ?= python3
LOGIC    := rtl/clock_gate.sv rtl/clock_and.sv rtl/clock_or.sv rtl/sar_ctrl.sv
RTL      := $(LOGIC) rtl/sar_cosim.sv
COSIM    := build/rtl/sar_cosim.so

.PHONY: all deps rtl synth macro typ corners wake trim blocks crossings layout test unit signoff clean

all: rtl

# Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy klayout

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
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,result,9,0)' 'VL_DATA(,control,31,0)' \
		| diff - build/rtl/_obj_dir/outputs.h
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,in,3,0)' | diff - build/rtl/_obj_dir/inputs.h

# Gate netlist of the SAR logic, for the benches that run it as transistors
# Yosys maps the logic onto the kit cells that the configuration lists, from a Liberty cut down to
# them, with each clock gate mapped on its own, and bazinj.gates types the result out as a
# subcircuit with estimated wire loads.
KIT_HD   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB  := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SYNTH    := build/synth/sar_logic.spice

synth: $(SYNTH)

$(SYNTH): $(LOGIC) rtl/sar_logic.sv bazinj/gates.py $(CONFIG)
	rm -rf build/synth && mkdir -p build/synth
	$(PYTHON) -m bazinj.gates liberty --config $(CONFIG) --liberty $(KIT_LIB) --out build/synth/cells.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang --keep-hierarchy $(LOGIC) rtl/sar_logic.sv --top sar_logic; \
		synth -top sar_logic -flatten; dfflibmap -liberty build/synth/cells.lib; abc -liberty build/synth/cells.lib; \
		setattr -mod -unset keep_hierarchy; flatten; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		splitnets -ports -format _; opt_clean -purge; stat -liberty build/synth/cells.lib; \
		write_verilog -noattr -noexpr -nohex -nodec build/synth/sar_logic.v" > /dev/null
	$(PYTHON) -m bazinj.gates spice --config $(CONFIG) --liberty $(KIT_LIB) \
		--kit-spice $(KIT_HD)/spice/sky130_fd_sc_hd.spice --netlist build/synth/sar_logic.v --out $@

# Typed-out netlists, which must equal their committed copies
macro:
	$(PYTHON) benches/macro.py
	$(PYTHON) spice/ci_dac.py
	$(PYTHON) benches/blocks/ci_sequence.py
	git diff --exit-code benches/bazinj_macro.spice benches/bazinj_gates.spice spice/ci_dac.spice benches/blocks/ci_sequence.sp

# Converter runs
# signoff sim exits non-zero while a row of the bench is open (model_agreement until the model is
# built), so these targets go on to print the codes, and fail only where a bench left no codes.
typ: rtl deps extract
	-$(SIGNOFF) sim $(CONFIG) dc --corner $(TYP)
	-$(SIGNOFF) sim $(CONFIG) sine --corner $(TYP)
	$(PYTHON) -m bazinj.report build/signoff/bazinj.sim.dc/spec/dc/$(TYP) build/signoff/bazinj.sim.sine/spec/sine/$(TYP)

corners: rtl deps extract
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) dc --corner $$corner --out build/corners/$$corner; \
		$(PYTHON) -m bazinj.report build/corners/$$corner/spec/dc/$$corner || exit 1; done

wake: rtl deps extract
	mkdir -p build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) wake --corner $$corner --out build/wake/$$corner \
		| tee build/wake.$$corner.log; done
	! grep -l "not measured" build/wake.*.log

trim: rtl deps extract
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER)

# Block benches, each at the corners its rows name. signoff sim exits non-zero on a row that is
# not met, so every run goes on, and the target fails only where a bench printed no figure.
# Mismatch rows are left out (--samples 0), so the mismatch benches run once, nominal, for their
# device-voltage rows.
BLOCK_RUNS := standby:ff_1v98_70c ci_cell:tt_1v8_27c ci_cell:ss_1v62_0c ci_cell:ff_1v98_70c \
	ci_sequence:tt_1v8_27c ci_sequence:ss_1v62_0c ci_sequence:ff_1v98_70c \
	ci_wake:tt_1v8_27c ci_wake:ss_1v62_0c ci_wake:ff_1v98_70c pulse_gen:ss_1v62_0c pulse_gen:ff_1v98_70c \
	cdac:tt_1v8_27c cdac:ss_1v62_0c cdac:ff_1v98_70c plate_load:tt_1v8_27c plate_load:ss_1v62_0c \
	plate_load:ff_1v98_70c kick:tt_1v8_27c kick:ss_1v62_0c kick:ff_1v98_70c sample_switch:ss_1v62_0c \
	sample_switch:ff_1v98_70c comparator:ss_1v62_0c comparator:ff_1v98_70c comparator_noise:tt_1v8_27c \
	comparator_noise:ss_1v62_0c comparator_noise:ff_1v98_70c power_switch:ss_1v62_0c power_switch:ff_1v98_70c \
	cdac_mismatch:ss_1v62_0c cdac_mismatch:ff_1v98_70c ci_mismatch:ss_1v62_0c ci_mismatch:ff_1v98_70c \
	comparator_offset:ss_1v62_0c comparator_offset:ff_1v98_70c

blocks: deps extract
	mkdir -p build/blocks
	printf '%s\n' $(BLOCK_RUNS) | tr ':' ' ' | xargs -P 3 -n 2 sh -c '$(SIGNOFF) sim $(CONFIG) $$0 --corner $$1 -j 1 --samples 0 \
		--out build/blocks/$$0.$$1 > build/blocks/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	grep -h "^row " build/blocks/*.log
	! grep -l "not measured" build/blocks/*.log

# Crossings of the specification's ranges, outside CI: each block's shortest bench at each crossing
CROSSING_CORNERS := ss_1v62_0c ff_1v62_70c ff_1v98_0c tt_rc_high tt_rc_low
CROSSING_BENCHES := sample_switch cdac ci_sequence ci_wake pulse_gen comparator power_switch

crossings: deps extract
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done \
		| xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 -j 1 \
			--out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	grep -h "^row " build/crossings/*.log
	! grep -l "not measured" build/crossings/*.log

# What CI runs
test: unit layout-rules signoff

unit: deps synth
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn once all have ended
signoff: rtl synth deps extract
	mkdir -p build/logs
	status=0; pids=""; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		cat build/logs/$$(basename $$config .toml).log; done; exit $$status

clean:
	rm -rf build

# Layout of ci_dac, drawn from its netlist
.PHONY: layout layout-rules extract layout-png

layout: build/layout/ci_dac.gds

# Kit rules that the kit's KLayout deck leaves out (layout/kit_rules.drc, run by bazinj/layout_rules.py)
layout-rules: build/layout/ci_dac.gds
	$(PYTHON) -m bazinj.layout_rules build/layout/ci_dac.gds

# Magic's extraction, reduced for the converter runs (bazinj/extraction.py)
extract: build/extracted/ci_dac_reduced.spice

build/extracted/ci_dac_reduced.spice: build/layout/ci_dac.gds bazinj/extraction.py
	$(SIGNOFF) extract signoff/ci_dac.toml ci_dac -D reduced=
	$(PYTHON) -m bazinj.extraction build/extracted/ci_dac.spice $@

build/layout/ci_dac.gds: layout/ci_dac.py spice/ci_dac.spice spice/ci_cell.spice spice/pulse_gen.spice
	$(PYTHON) layout/ci_dac.py $@

layout-png: build/layout/ci_dac.gds
	klayout -zz -r layout/ci_dac_png.py -rd gds=build/layout/ci_dac.gds -rd png=doc/ci_dac_layout.png
