CELLS := hrd_gm hrd_quad hrd_core hrd_pair_core hrd_bias hrd_tia hrd_decap hrd_iref
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_SIM := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
CHANNEL_MODEL ?= model/hrd_channel.sv
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR ?= /tmp

.PHONY: all netlists seq seq-tb flow layout png tt records pair-records plots test clean
all: netlists seq seq-tb layout

netlists: $(patsubst %,build/xschem/%.spice,$(CELLS))

# a fresh HOME has no .xschem, and xschem then exits without a netlist
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch
	@grep -q '^\*\*\.subckt $* ' $@

# the channel's sequencer and the pair's, which shares one counter between two channels' drivers
SEQ_TOPS := hrd_seq hrd_seq_pair
SEQ_NETLISTS := $(foreach top,$(SEQ_TOPS),build/seq/$(top).spice build/seq/$(top)_cosim.spice)

seq: $(SEQ_NETLISTS) build/seq/hrd_seq_cosim.vvp

SYNTH = @mkdir -p build/seq && SEQ_TOP=$(1) yosys -q -l build/seq/$(1).synth.log -c scripts/synth_seq.tcl
SEQ_SPICE = $(PYTHON) scripts/seq_spice.py build/seq/$(1).json $(KIT_CELLS) build/seq/$(1).spice --top $(1) \
    --cosim build/seq/$(1)_cosim.spice

build/seq/hrd_seq.json build/seq/hrd_seq.v &: rtl/hrd_seq.sv rtl/hrd_seq_logic.sv scripts/synth_seq.tcl
	$(call SYNTH,hrd_seq)

build/seq/hrd_seq_pair.json build/seq/hrd_seq_pair.v &: rtl/hrd_seq_pair.sv rtl/hrd_seq_logic.sv scripts/synth_seq.tcl
	$(call SYNTH,hrd_seq_pair)

build/seq/hrd_seq.spice build/seq/hrd_seq_cosim.spice &: build/seq/hrd_seq.json scripts/seq_spice.py
	$(call SEQ_SPICE,hrd_seq)

build/seq/hrd_seq_pair.spice build/seq/hrd_seq_pair_cosim.spice &: build/seq/hrd_seq_pair.json scripts/seq_spice.py
	$(call SEQ_SPICE,hrd_seq_pair)

# the logic alone, for d_cosim in the long benches; both sequencers' co-simulated forms run it
build/seq/hrd_seq_cosim.vvp: rtl/hrd_seq_logic.sv rtl/hrd_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -s hrd_seq_cosim -o $@ $^

# the logic's own bench around the channel model, the pair's bench, and the reset tests on the
# RTL and on the gates of both sequencers
SEQ_BENCHES := hrd_seq_tb hrd_seq_reset_rtl hrd_seq_reset_gates hrd_seq_pair_rtl hrd_seq_pair_gates \
    hrd_seq_pair_reset_rtl hrd_seq_pair_reset_gates
seq-tb: $(SEQ_BENCHES:%=build/seq/%.vvp)

build/seq/hrd_seq_tb.vvp: rtl/hrd_seq_logic.sv $(CHANNEL_MODEL) tb/hrd_seq_tb.sv
	@mkdir -p build/seq
	iverilog -g2012 -s hrd_seq_tb -o $@ $^

build/seq/hrd_seq_reset_rtl.vvp: rtl/hrd_seq_logic.sv rtl/hrd_seq.sv tb/hrd_seq_reset_tb.sv
	@mkdir -p build/seq
	$(GATE_SIM) -s hrd_seq_reset_tb -o $@ $^

build/seq/hrd_seq_reset_gates.vvp: build/seq/hrd_seq.v tb/hrd_seq_reset_tb.sv
	$(GATE_SIM) -s hrd_seq_reset_tb -o $@ $^

build/seq/hrd_seq_pair_rtl.vvp: rtl/hrd_seq_logic.sv rtl/hrd_seq_pair.sv tb/hrd_seq_pair_tb.sv
	@mkdir -p build/seq
	$(GATE_SIM) -s hrd_seq_pair_tb -o $@ $^

# the gates have no state register to deposit illegal states in, so GATES leaves that part out
build/seq/hrd_seq_pair_gates.vvp: build/seq/hrd_seq_pair.v tb/hrd_seq_pair_tb.sv
	$(GATE_SIM) -DGATES -s hrd_seq_pair_tb -o $@ $^

build/seq/hrd_seq_pair_reset_rtl.vvp: rtl/hrd_seq_logic.sv rtl/hrd_seq_pair.sv tb/hrd_seq_pair_reset_tb.sv
	@mkdir -p build/seq
	$(GATE_SIM) -s hrd_seq_pair_reset_tb -o $@ $^

build/seq/hrd_seq_pair_reset_gates.vvp: build/seq/hrd_seq_pair.v tb/hrd_seq_pair_reset_tb.sv
	$(GATE_SIM) -s hrd_seq_pair_reset_tb -o $@ $^

# each sequencer through the stock OpenROAD flow in build/flow/TOP, with its slack and violations
flow:
	bash scripts/flow_seq.sh hrd_seq
	bash scripts/flow_seq.sh hrd_seq_pair

layout: build/layout/hrd_core.gds build/layout/hrd_pair_core.gds

build/layout/hrd_core.gds: layout/hrd_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/hrd_core.log
	@grep -q '^hrd_core bbox' build/layout/hrd_core.log

# two cores mirrored, placed from the core's own GDS
build/layout/hrd_pair_core.gds: layout/hrd_pair_core.tcl build/layout/hrd_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/hrd_pair_core.log
	@grep -q '^hrd_pair_core bbox' build/layout/hrd_pair_core.log

# needs a Python with the klayout module
png: doc/hrd_core_layout.png doc/hrd_pair_core_layout.png

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $< $@

# long records of the model at tt for the datasheet; results and misses are written to
# doc/records and committed
RECORDS := doc/records

records: all
	signoff sim signoff/hrd.toml model --corner tt --out build/records/model
	$(PYTHON) scripts/model_records.py build/records/model/spec/model/tt/model_params.txt $(RECORDS) build/records/work

# angle records of the pair's model over whole turns, with the gains and offsets of each tt sample
# of the pair bench; after a whole sign-off run, PAIR_RUNS=build/signoff/hrd_pair/spec/pair reuses its
# samples, and otherwise the pair bench runs here first
PAIR_RUNS ?=
PAIR_RUN_NAME ?= $(or $(PAIR_RUNS),build/records/pair/spec/pair)
pair-records: all
	signoff sim signoff/hrd.toml model --corner tt --out build/records/model
	$(if $(PAIR_RUNS),,signoff sim signoff/hrd_pair.toml pair --corner tt --out build/records/pair)
	$(PYTHON) scripts/pair_records.py build/records/model/spec/model/tt/model_pair_params.txt \
	    $(or $(PAIR_RUNS),build/records/pair/spec/pair) $(RECORDS) build/records/pair_work "$(PAIR_RUN_NAME)"

# datasheet plots from the records and from the spec values of a whole signoff run, which
# `make plots VALUES=build/signoff/hrd/spec/values.csv` copies into doc/records first
VALUES ?=
plots:
	$(if $(VALUES),$(PYTHON) scripts/datasheet_plots.py --copy $(VALUES) $(RECORDS)/signoff_values.csv)
	$(PYTHON) scripts/datasheet_plots.py $(RECORDS) doc/plots doc/characteristics.rst

# the channel demodulating at the typical corner
tt: all
	signoff sim signoff/hrd.toml function gain --corner tt

SIGNOFF_JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CONFIGS := $(filter-out signoff/hrd.toml,$(CONFIGS))
OTHER_JOBS ?= 4

# only a last line of SIGNOFF PASS is signed off; OPEN leaves the pending rows open
# the other configurations run beside the channel's, so that the pair's long runs do not wait for
# the channel's rows, and the drawn blocks' checks fill the cores that the channel's planted faults,
# run one after another, leave idle; each log is printed whole once all have ended
test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(OTHER_CONFIGS); do \
	    signoff run $$config -j $(OTHER_JOBS) > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	echo "signoff run signoff/hrd.toml"; \
	signoff run signoff/hrd.toml -j $(SIGNOFF_JOBS) | tee build/hrd.signoff.log; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    if [ $$config != signoff/hrd.toml ]; then echo; echo "signoff run $$config"; cat $$log; fi; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# xschem runs started together can collide on their temporary folders
.NOTPARALLEL:
