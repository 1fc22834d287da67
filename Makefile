# sram16x16: build everything from source, then sign off.
#   make          the sequencer's netlist, the generated levels and benches, then signoff run
#   make test     the project's own tests (measurements, converter, generated files)
#   make crossings  each block's shortest bench at the corner crossings (outside CI; results in
#                 build/crossings/results.txt)
PYTHON  ?= python3
# PDK_ROOT: the kit's root, from the environment (.ci/run exports it)
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_PORTS := CLK RST_N EN WE RET TRIM0 TRIM1 TRIM2 TRIM3 RDQ WRQ TQ0 TQ1 TQ2 TQ3 PG_N SLEEP RETEN BOOST BYP_N RDY

.PHONY: all build seq generated signoff test crossings clean

all: build signoff

build: seq generated

seq: build/seq/seq.spice

build/seq/hd_tt.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/seq
	cp $< $@

build/seq/seq_gates.v: rtl/seq.sv scripts/synth_seq.ys build/seq/hd_tt.lib
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys

build/seq/seq.spice: build/seq/seq_gates.v scripts/v2spice.py
	$(PYTHON) scripts/v2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice "$(SEQ_PORTS)" $@

# Generated sources are committed; this remakes them so that a stale copy shows in git diff.
generated:
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_benches.py

signoff: build
	signoff run signoff/sram16x16.toml -j $$(scripts/jobs.sh)

# ngspice runs at once for the crossings, and the benches (default: every block's shortest)
CROSS_J ?= 1
CROSS_BENCHES ?= sa,column,periph_access,periph_standby,retpath,snm,wm,loop,startup
crossings: build
	$(PYTHON) scripts/crossings.py -j $(CROSS_J) --benches $(CROSS_BENCHES)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
