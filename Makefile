# Ovelta build and test targets

SIGNOFF ?= signoff
CONFIG  := signoff/ovelta.toml

.PHONY: all rtl layout layout-png test test-ctrl test-codes test-cputime test-taps test-fir-ratios test-copyfit signoff sim-tt cdac-draws copy-parts crossings ota-study clean

all: rtl layout

# Verilator library that d_cosim loads (vlnggen wants a .v name)
rtl: build/rtl/ovelta_ctrl.so

build/rtl/ovelta_ctrl.so: rtl/ovelta_ctrl.sv
	mkdir -p build/rtl
	cp rtl/ovelta_ctrl.sv build/rtl/ovelta_ctrl.v
	cd build/rtl && rm -rf ovelta_ctrl_obj_dir && ngspice vlnggen -- -sv ovelta_ctrl.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@

# layouts of the OTA and the FIR bank, from their Magic scripts
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/ovelta_ota.gds build/layout/ovelta_fir.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< > build/$*.magic.log 2>&1 < /dev/null || (cat build/$*.magic.log; false)
	grep -E '^$*: ' build/$*.magic.log
	test -f $@

# pictures of the layouts for the README (committed, made here)
layout-png: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
		klayout -zz -rd gds=$$gds -rd png=doc/$$(basename $$gds .gds)_layout.png -r layout/png.py || exit 1; \
	done

# own tests: control sequence and the measurements of codes, CPU, taps and the copy's line
test: test-ctrl test-codes test-cputime test-taps test-fir-ratios test-copyfit

test-ctrl:
	mkdir -p build/tests
	iverilog -g2012 -o build/tests/tb_ovelta_ctrl rtl/ovelta_ctrl.sv tests/ctrl/tb_ovelta_ctrl.sv
	vvp -n build/tests/tb_ovelta_ctrl

test-codes:
	tclsh tests/codes/test_codes.tcl

test-cputime:
	tclsh tests/cputime/test_cputime.tcl

test-taps:
	tclsh tests/taps/test_taps.tcl

test-fir-ratios:
	tclsh tests/fir_ratios/test_fir_ratios.tcl

test-copyfit:
	tclsh tests/copyfit/test_copyfit.tcl

# whole sign-off, every corner
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# group capacitances of the first three mismatch seeds
cdac-draws:
	$(SIGNOFF) sim $(CONFIG) cdac --corner tt --samples 3 --out build/cdac-draws
	for run in build/cdac-draws/spec/cdac/tt_sample_*; do \
		echo "$$run"; grep -E '^(c|dev)_[pn][0-5]_' $$run/run.log || exit 1; \
	done

# static and settling parts of the copy error at the three corners, outside
# CI: the normal run again and a long-cycle run (benches/copy_parts.sp)
copy-parts:
	$(SIGNOFF) sim benches/copy_parts.toml copy_parts --corner tt,slow,fast -j 3 --out build/copy-parts
	for corner in tt slow fast; do \
		echo "copy_parts at $$corner"; grep -E '^(static|settle)_pct = ' build/copy-parts/spec/copy_parts/$$corner/run.log || exit 1; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := crossings/ovelta_crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := comp copy copy_parts ota_loop startup order

crossings:
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		echo "$$bench $$corner"; done; done | xargs -P 4 -n 2 sh -c \
		'$(SIGNOFF) sim $(CROSSINGS) $$0 --corner $$1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1 || echo "crossings: $$0 at $$1 failed"'
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $$corner"; grep -h -E '^[a-z_0-9]+ += ' build/crossings/$${bench}_$$corner/spec/$$bench/$$corner/run.log build/crossings/$${bench}_$$corner/spec/$$bench/$$corner/post.log 2>/dev/null; \
	done; done | tee build/crossings/summary.txt

# OTA candidate study decks at slow and at ff 85 C 1.08 V, outside CI
ota-study:
	mkdir -p build/ota-study
	for bench in cr_half tele_half bias_half bias_half2 ibn; do for corner in slow ff108; do \
		$(SIGNOFF) sim benches/study/study.toml $$bench --corner $$corner -j 1 --out build/ota-study/$${bench}_$$corner > /dev/null 2>&1 \
			|| echo "ota-study: $$bench at $$corner failed"; \
		echo "== $$bench at $$corner"; grep -h -E '^(RES|OPS|RANGE) ' build/ota-study/$${bench}_$$corner/spec/$$bench/$$corner/run.log; \
	done; done | tee build/ota-study/summary.txt

# the converter at typical
sim-tt: rtl
	$(SIGNOFF) sim $(CONFIG) function_tt --corner tt

clean:
	rm -rf build
