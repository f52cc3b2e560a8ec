# Tulpix build: netlists, synthesis, tests and the frame

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LEAVES := csa comparator pump refbuf bias injector level
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
IIN ?= 1e-7

export TMPDIR := /tmp

.PHONY: all setup netlists synth layout merged pictures flow rtl-test unit-test test frame crossed signoff clean

all: netlists synth layout merged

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

# drawn blocks, one Magic script each
DRAWN := comparator pump csa_ota csa refbuf bias injector level
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(patsubst %,build/layout/%.gds,$(DRAWN)) build/layout/refbuf_amp.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@ || (cat build/layout/$*.log; false)

# Extracted netlists for the channel's benches, each unit of a multiplied device merged back
# into one device, because ngspice evaluates every extracted finger at every time point.
MERGED := comparator pump csa_ota csa refbuf_amp refbuf bias injector level

merged: $(patsubst %,build/merged/%.spice,$(MERGED))

.PRECIOUS: build/extracted/%.spice

# each block is extracted through its own configuration, where it is drawn and matched
EXTRACT_CONFIG = signoff/$(patsubst refbuf_amp,refbuf,$*).toml

build/extracted/%.spice: build/layout/%.gds $(NETLISTS)
	signoff extract $(EXTRACT_CONFIG) $*

build/merged/%.spice: build/extracted/%.spice scripts/merge_parallel.py
	@mkdir -p build/merged
	$(PYTHON) scripts/merge_parallel.py $< $@

# the CSA reads its amplifier's layout
build/layout/csa.gds: build/layout/csa_ota.gds

# the buffer's script writes its amplifier first and reads it back
build/layout/refbuf_amp.gds: build/layout/refbuf.gds
	@test -s $@

# layout pictures for the documents
pictures: layout
	klayout -zz -r layout/picture.py -rd names="$(DRAWN)"

# logic on sky130_fd_sc_hd
# The lpflow cells are power-gating cells that the channel has no supply for.
MAP := dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty $(LIBERTY); \
	abc -dont_use sky130_fd_sc_hd__lpflow_* -liberty $(LIBERTY); opt_clean -purge; \
	rename -enumerate; stat -liberty $(LIBERTY)
HD_MODELS := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
LOGIC_RTL := rtl/pump_ctrl.sv rtl/frame_counter.sv rtl/tulpix_logic.sv

synth: build/synth/pump_ctrl.spice build/synth/frame_counter.vvp build/synth/tulpix_logic.spice

build/synth/pump_ctrl.json: rtl/pump_ctrl.sv
	@mkdir -p build/synth
	yosys -q -l build/synth/pump_ctrl.log -p "read_liberty -lib $(LIBERTY); read_slang $<; \
		synth -top pump_ctrl -flatten; $(MAP); write_verilog -noattr build/synth/pump_ctrl.v; \
		write_json $@"

build/synth/frame_counter.v: rtl/frame_counter.sv
	@mkdir -p build/synth
	yosys -q -l build/synth/frame_counter.log -p "read_liberty -lib $(LIBERTY); read_slang $<; \
		synth -top frame_counter -flatten; $(MAP); write_verilog -noattr $@"

# counter and latch for d_cosim in the channel benches, on the kit's functional cell models
build/synth/frame_counter.vvp: build/synth/frame_counter.v benches/frame_counter_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s frame_counter_cosim -o $@ $(HD_MODELS) $^

build/synth/tulpix_logic.json: $(LOGIC_RTL)
	@mkdir -p build/synth
	yosys -q -l build/synth/tulpix_logic.log -p "read_liberty -lib $(LIBERTY); read_slang $^; \
		synth -top tulpix_logic -flatten; $(MAP); write_verilog -noattr build/synth/tulpix_logic.v; \
		write_json $@"

build/synth/%.spice: build/synth/%.json scripts/synth_spice.py
	$(PYTHON) scripts/synth_spice.py $< $* $(HD)/spice/sky130_fd_sc_hd.spice $@

# channel logic routed in the stock OpenROAD flow, with slacks at the slow and fast corners
flow:
	flow/run.sh

rtl-test:
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/rtl/pump_ctrl_tb.vvp $(HD_MODELS) \
		rtl/pump_ctrl.sv tests/rtl/pump_ctrl_tb.sv
	vvp -n build/rtl/pump_ctrl_tb.vvp | tee build/rtl/pump_ctrl_tb.log
	grep -q '^PASS pump_ctrl_tb' build/rtl/pump_ctrl_tb.log

unit-test: setup
	$(PYTHON) -m pytest -q tests

test: all rtl-test unit-test

# one 5 us frame at tt, printing counted against injected charge
# The temperature is given, because the slow-hot row would otherwise add a run at 70 C.
frame: all setup
	signoff sim signoff/tulpix.toml frame --corner tt --at iin=$(IIN) --at temp=27

# each block's bench once at the crossed corners, outside CI
CROSSED_CORNERS := ss_1v62_hot ff_1v62_hot ff_1v98_cold ss_passives_low ff_passives_high sf_1v62 fs_1v62
CROSSED_BENCHES := csa_tb csa_loop noise comparator_tb pump_tb refbuf_tb refbuf_loop bias_tb level_tb

crossed: all
	@mkdir -p build/crossed
	@for bench in $(CROSSED_BENCHES); do \
		for corner in $(CROSSED_CORNERS); do \
			signoff sim crossed/tulpix_crossed.toml $$bench --corner $$corner --samples 0 \
				|| echo "crossed: $$bench at $$corner missed a row or failed"; \
		done; \
	done 2>&1 | tee build/crossed/crossed.log; \
	! grep -q '^crossed: ' build/crossed/crossed.log

# long records on the model at three corners, their transistor points, and the datasheet plots
RECORDS := records/tulpix_records.toml
RUNS := build/records/runs

records: all setup
	@mkdir -p $(RUNS)
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(RECORDS) rate_record --corner $$corner --samples 0 --out $(RUNS)/rate_$$corner && \
		signoff sim $(RECORDS) burst_record --corner $$corner --samples 0 --out $(RUNS)/burst_$$corner \
		|| exit 1; \
	done
	signoff sim $(RECORDS) frame --corner tt --samples 0 --at iin=5e-8 --at temp=27 --out $(RUNS)/frame_5e-8
	signoff sim $(RECORDS) frame --corner tt --samples 0 --at iin=4e-7 --at temp=27 --out $(RUNS)/frame_4e-7
	signoff sim $(RECORDS) burst --corner tt --samples 0 --at burst=2.168e-13 --at temp=27 --out $(RUNS)/burst_217f
	signoff sim $(RECORDS) burst --corner tt --samples 0 --at burst=1e-12 --at temp=27 --out $(RUNS)/burst_1p
	signoff sim $(RECORDS) pump_cycle --corner ss_cold --samples 0 --at temp=-20 --out $(RUNS)/pump_cycle
	$(PYTHON) scripts/plots.py

signoff: all
	signoff run signoff/tulpix.toml

clean:
	rm -rf build
