# rein-tank build, calibration run and tests

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ss_hot ff_cold
comma := ,
space := $(subst ,, )

.PHONY: build rtl model rtl-test synth-check flow layout pex layout-png calib own-tests signoff test datasheet-table det-sweep crossed plots clean

build: rtl model

# search logic for d_cosim, and its reset test
rtl: build/rtl/cal_fsm.vvp build/rtl/tb_cal_reset.vvp

# d_cosim takes the ports of the only root module, so cal_fsm is compiled alone
build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s cal_fsm -o $@ $<

build/rtl/tb_cal_reset.vvp: rtl/cal_fsm.sv tests/rtl/tb_cal_reset.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_cal_reset -o $@ $^

rtl-test: build/rtl/tb_cal_reset.vvp
	vvp -n $< | tee build/rtl/tb_cal_reset.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_cal_reset.log

# front-end model, and the hold and comparator of the logic bench
model: build/model/rein_tank.osdi build/model/hold_cmp.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# search logic through the stock OpenROAD flow into build/flow, with its
# slack at the slow and fast corners and its route DRC count
flow:
	tclsh flow/run.tcl

# drawn core: one Magic script a cell, run in build/layout so that its
# scratch files stay there
LAYOUT_CELLS := lna_core tank_bank env_det hold_cmp bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	test -s $@

# The hold_cmp, env_det and bias scripts take sizes from their schematics.
build/layout/hold_cmp.gds: ip/hold_cmp.sp
build/layout/env_det.gds: ip/env_det.sp
build/layout/bias.gds: ip/bias.sp

# Netlists of the drawn cells for simulation: Magic's flat extraction with
# wiring capacitance, then one device for the fingers and copies of each
# schematic device (layout/merge.tcl), named as in the schematic
pex: $(LAYOUT_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds layout/pex.tcl layout/merge.tcl ip/%.sp
	rm -rf build/pex/$* && mkdir -p build/pex/$*
	cd build/pex/$* && CELL=$* GDS=../../layout/$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/pex.tcl > pex.log 2>&1 < /dev/null
	test -s build/pex/$*/$*.raw.spice
	tclsh layout/merge.tcl build/pex/$*/$*.raw.spice ip/$*.sp $* $@

# pictures of the drawn cells, committed beside their scripts; the detector
# is five times taller than wide, so its picture is narrower
layout-png: $(LAYOUT_CELLS:%=layout/%.png)
PNG_WIDTH_env_det := 300

layout/%.png: build/layout/%.gds layout/png.tcl
	cd build/layout && GDS=$*.gds CELL=$* PNG=../../$@ WIDTH=$(or $(PNG_WIDTH_$*),900) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/png.tcl > $*.png.log 2>&1 < /dev/null
	test -s $@

synth-check:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log \
		-p 'read_slang rtl/cal_fsm.sv; synth -top cal_fsm; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch*'

# Main job: calibration from power-up at typical. signoff keeps a command's
# stderr in its run folder, so the phase lines are followed from there.
CALIB_OUT := build/calib

calib: build layout pex
	rm -rf $(CALIB_OUT) $(CALIB_OUT).log
	signoff sim signoff/rein_tank.toml calib --corner tt --samples 0 --out $(CALIB_OUT) \
		> $(CALIB_OUT).log 2>&1 & pid=$$!; \
	tail --pid=$$pid -n +1 -F $(CALIB_OUT)/spec/calib/tt/command.log 2>/dev/null \
		| grep --line-buffered '^calib: ' & \
	status=0; wait $$pid || status=$$?; wait; cat $(CALIB_OUT).log; exit $$status

own-tests: build synth-check
	tclsh tests/run_tests.tcl

# Both configurations run side by side, each into its own log, printed whole
# when both have ended. Either failing fails the target.
signoff: build layout pex
	mkdir -p build/logs
	pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; echo; done; \
	exit $$status

test: build layout pex own-tests signoff

# Results table of doc/datasheet.md, from the values that the last make test
# or make signoff left in build/signoff
datasheet-table:
	tclsh doc/datasheet_table.tcl

# detector level against code at each corner, the corners side by side
det-sweep: build layout pex
	signoff sim bench/sweep/det_sweep.toml detsweep --corner $(subst $(space),$(comma),$(CORNERS)) -j 4

# Corners crossed beyond the locked four, outside CI, three runs at a time.
# The short benches run by default; CROSSED_BENCHES="calib offset" runs the
# long ones, and CROSSED_FLAGS="--samples 8" sets the offset bench's samples.
CROSSED_CORNERS := ss_cold_hv,ss_cold_lowpass,ss_hot_lowpass,ff_hot_lv_lowpass,ff_hot_lv_highpass,ff_cold_highpass,ff_hot_highpass,sf_hot,fs_cold
CROSSED_BENCHES := tune bank_q s11 noise lowmode power stab
CROSSED_FLAGS :=

crossed: build layout pex
	signoff sim bench/sweep/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		-j 3 $(CROSSED_FLAGS) --out build/crossed 2>&1 | tee build/crossed.log

# Datasheet plots, outside CI: the data from bench/sweep/plots.toml at the
# four corners, two runs at a time, then doc/img from the scripts in doc/plots.
# The old runs are removed first so that a failed run can't leave stale data.
PLOT_BENCHES := curves detsweep compression

plots: build layout pex
	rm -rf build/plots
	signoff sim bench/sweep/plots.toml $(PLOT_BENCHES) --corner $(subst $(space),$(comma),$(CORNERS)) \
		-j 2 --out build/plots 2>&1 | tee build/plots.log
	tclsh doc/plots/plots.tcl build/plots doc/img

clean:
	rm -rf build
