# maecid: build, simulate, sign off

SHELL := /bin/bash
BENCH ?= convert
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/maecid_seq.sv
VVP := build/rtl/maecid_seq.vvp

.PHONY: all rtl layout seq-cases seq-reset seq-flow tests signoff test sim code accuracy crossings stability-blocks model lock clean

all: rtl

# the sequencer as d_cosim loads it in every DAC bench
rtl: $(VVP)
$(VVP): $(RTL) rtl/maecid_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the drawn core, and its schematic for lvs: the schematic core less its wire-load estimates, which
# the extraction replaces, with C1..C4 at their drawn value and the blocks it holds
PYTHON_EXE ?= python3
layout: build/gds/ucg_core.gds build/layout/ucg_core.spice
build/gds/ucg_core.gds: layout/ucg_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@
# the datasheet's picture of it
doc/ucg_core_layout.png: layout/ucg_core.py
	$(PYTHON_EXE) $< build/gds/ucg_core.gds $@
build/layout/ucg_core.spice: spice/ucg_core.spice spice/ota_fc.spice spice/tg.spice spice/tg_dummy.spice
	@mkdir -p $(@D)
	sed -e '/^cw_/d' -e '/^\* wire load/d' -e '/^+ scale1=1/d' -e 's/{73u\*sqrt(scale[1-4])}/73u/g' $< > $@
	cat $(wordlist 2,4,$^) >> $@

# sequencer timing cases (project row sequencer_cases)
seq-cases: build/seq/cases.vvp
	@vvp -n $< | grep -E '^(FAIL|failures = )'
build/seq/cases.vvp: $(RTL) benches/seq_cases.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ $^

# sequencer reset test (project row sequencer_reset): the RTL and its Yosys netlist side by side
seq-reset: build/seq/reset.vvp
	@vvp -n $< | grep -E '^(FAIL|FATAL|samples = |unknown_outputs = )'
build/seq/gates.v: $(RTL)
	@mkdir -p $(@D)
	@yosys -q -p "read_slang $< --top maecid_seq; synth -top maecid_seq -flatten; dffunmap; \
		rename maecid_seq maecid_seq_gates; write_verilog -noattr $@"
build/seq/reset.vvp: $(RTL) build/seq/gates.v benches/seq_reset.sv
	@iverilog -g2012 -o $@ $^

# the sequencer through the kit's stock OpenROAD flow (rows flow_*), about 4 minutes
seq-flow:
	@flow/seq_flow.sh

# tests of the project's own measurement code
tests:
	python3 -m pytest -q tests

# every configuration in signoff/, whole; the small ones run beside the DAC's and print when it ends
SMALL := $(filter-out signoff/maecid.toml,$(LOCKED))
signoff: rtl layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(SMALL); do signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	signoff run signoff/maecid.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SMALL); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

test: tests signoff

# one bench at one corner while designing: make sim BENCH=convert CORNER=tt
sim: rtl
	signoff sim signoff/maecid.toml $(BENCH) --corner $(CORNER)

# one code at typical: make code CODE=300 prints vout, its ideal value and the error in lsb
CODE ?= 300
code: rtl
	python3 benches/code.py vector $(CODE)
	signoff sim sweeps/code.toml code --corner tt --samples 0

# outside the sign-off run: dnl in both orders, zero and the ledger at tt at three reltol values
# (doc/accuracy.md, about 250 CPU-minutes), and each block's shortest bench at the range crossings that
# no locked corner covers (doc/crossings.md); JOBS runs at a time
JOBS ?= 4
accuracy: rtl
	python3 sweeps/accuracy.py $(JOBS)

crossings: rtl
	python3 sweeps/crossings.py $(JOBS)

# every amplifier's loop on the real blocks, at one corner: make stability-blocks CORNER=tt
stability-blocks:
	signoff sim sweeps/stability.toml stability_blocks --corner $(CORNER) --samples 0 --out build/stability_blocks_$(CORNER)

# the real-number model fitted from the unit, amp2 transfer and ledger runs at one corner, over every code, about
# 8 CPU-minutes: make model CORNER=tt. CONVERT=DIR compares it with a finished convert run of signoff sim at
# that corner, CONVERT=run adds that run (about 25 CPU-minutes); MODEL_JOBS=1 runs one block at a time
CONVERT ?=
MODEL_JOBS ?= 2
model: rtl
	MODEL_CONVERT=$(CONVERT) MODEL_JOBS=$(MODEL_JOBS) signoff sim sweeps/model.toml model --corner $(CORNER) --samples 0 --out build/model_$(CORNER) -j 1

# refresh the committed copy of the locked limits (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
