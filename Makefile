# rein-tank build, calibration run and tests

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ss_hot ff_cold
comma := ,
space := $(subst ,, )

.PHONY: build rtl rtl-test synth-check layout calib own-tests signoff test det-sweep clean

build: rtl

# search logic for d_cosim, and its bench
rtl: build/rtl/cal_fsm.vvp build/rtl/tb_cal_fsm.vvp

# d_cosim takes the ports of the only root module, so cal_fsm is compiled alone
build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s cal_fsm -o $@ $<

build/rtl/tb_cal_fsm.vvp: rtl/cal_fsm.sv tests/rtl/tb_cal_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -s tb_cal_fsm -o $@ $^

rtl-test: build/rtl/tb_cal_fsm.vvp
	vvp -n $< | tee build/rtl/tb_cal_fsm.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_cal_fsm.log

# drawn core: one Magic script a cell, run in build/layout so that its
# scratch files stay there
LAYOUT_CELLS := lna_core tank_bank
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	test -s $@

synth-check:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log \
		-p 'read_slang rtl/cal_fsm.sv; synth -top cal_fsm; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch*'

# main job: calibration from power-up at typical
calib: build
	signoff sim signoff/rein_tank.toml calib --corner tt

own-tests: build synth-check
	tclsh tests/run_tests.tcl

signoff: build
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

test: build layout own-tests signoff

# detector level against code at each corner, the corners side by side
det-sweep: build
	signoff sim bench/sweep/det_sweep.toml detsweep --corner $(subst $(space),$(comma),$(CORNERS)) -j 4

clean:
	rm -rf build
