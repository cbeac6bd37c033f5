# Ovelta build and test targets

SIGNOFF ?= signoff
CONFIG  := signoff/ovelta.toml

.PHONY: all rtl test test-ctrl test-codes signoff sim-tt cdac-draws clean

all: rtl

# Verilator library that d_cosim loads (vlnggen wants a .v name)
rtl: build/rtl/ovelta_ctrl.so

build/rtl/ovelta_ctrl.so: rtl/ovelta_ctrl.sv
	mkdir -p build/rtl
	cp rtl/ovelta_ctrl.sv build/rtl/ovelta_ctrl.v
	cd build/rtl && rm -rf ovelta_ctrl_obj_dir && ngspice vlnggen -- -sv ovelta_ctrl.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@

# own tests: control sequence and the code measurement
test: test-ctrl test-codes

test-ctrl:
	mkdir -p build/tests
	iverilog -g2012 -o build/tests/tb_ovelta_ctrl rtl/ovelta_ctrl.sv tests/ctrl/tb_ovelta_ctrl.sv
	vvp -n build/tests/tb_ovelta_ctrl

test-codes:
	tclsh tests/codes/test_codes.tcl

# whole sign-off, every corner
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# group capacitances of the first three mismatch seeds
cdac-draws:
	$(SIGNOFF) sim $(CONFIG) cdac --corner tt --samples 3 --out build/cdac-draws
	for run in build/cdac-draws/spec/cdac/tt_sample_*; do \
		echo "$$run"; grep -E '^(c|dev)_[pn][0-5]_' $$run/run.log || exit 1; \
	done

# the converter at typical
sim-tt: rtl
	$(SIGNOFF) sim $(CONFIG) function_tt --corner tt

clean:
	rm -rf build
