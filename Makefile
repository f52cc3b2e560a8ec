# Tulpix build: netlists, synthesis, tests and the frame

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LEAVES := csa comparator pump refbuf bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
IIN ?= 1e-7

export TMPDIR := /tmp

.PHONY: all setup netlists synth rtl-test unit-test test frame signoff clean

all: netlists synth

netlists: $(NETLISTS)

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# xschem writes the top level as a commented subcircuit, so the two marker lines are opened up
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.raw.spice $*.sch
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.raw.spice > $@
	rm -f build/xschem/$*.raw.spice

# pump sequencer on sky130_fd_sc_hd
synth: build/synth/pump_ctrl.spice

build/synth/pump_ctrl.json: rtl/pump_ctrl.sv
	@mkdir -p build/synth
	yosys -q -l build/synth/pump_ctrl.log -p "read_slang $<; synth -top pump_ctrl -flatten; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge; \
		rename -enumerate; stat -liberty $(LIBERTY); write_verilog -noattr build/synth/pump_ctrl.v; \
		write_json $@"

build/synth/pump_ctrl.spice: build/synth/pump_ctrl.json scripts/synth_spice.py
	$(PYTHON) scripts/synth_spice.py $< pump_ctrl $(HD)/spice/sky130_fd_sc_hd.spice $@

rtl-test:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/pump_ctrl_tb.vvp rtl/pump_ctrl.sv tests/rtl/pump_ctrl_tb.sv
	vvp -n build/rtl/pump_ctrl_tb.vvp | tee build/rtl/pump_ctrl_tb.log
	grep -q '^PASS pump_ctrl_tb' build/rtl/pump_ctrl_tb.log

unit-test: setup
	$(PYTHON) -m pytest -q tests

test: all rtl-test unit-test

# one 5 us frame at tt, printing counted against injected charge
# The temperature is given, because the slow-hot row would otherwise add a run at 70 C.
frame: all setup
	signoff sim signoff/tulpix.toml frame --corner tt --at iin=$(IIN) --at temp=27

signoff: all
	signoff run signoff/tulpix.toml

clean:
	rm -rf build
