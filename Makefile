# sram16x16: build everything from source, then sign off.
#   make          the sequencer's netlist, the generated levels and benches, then signoff run
#   make test     the project's own tests (measurements, converter, generated files)
#   make crossings  each block's shortest bench at the corner crossings (outside CI; results in
#                 build/crossings/results.txt)
#   make long-retention  the 2 ms retention bench at all five corners (outside CI; hours)
#   make power-up   the whole macro from a power-up from 0 V, both ramps, at tt and ss_cold
#                 (outside CI; about an hour a run)
PYTHON  ?= python3
# PDK_ROOT: the kit's root, from the environment (.ci/run exports it)
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_PORTS := CLK RST_N EN WE RET TRIM0 TRIM1 TRIM2 TRIM3 RDQ WRQ TQ0 TQ1 TQ2 TQ3 PG_N SLEEP RETEN BOOST BYP_N RDY

.PHONY: all build seq generated signoff test crossings long-retention power-up clean

all: build signoff

build: seq generated

seq: build/seq/seq.spice build/seq/seq_rc.spice

build/seq/hd_tt.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/seq
	cp $< $@

build/seq/seq_gates.v: rtl/seq.sv scripts/synth_seq.ys build/seq/hd_tt.lib
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys

# seq.spice: the kit's plain cell netlists (no junction areas, no wires), for the whole-macro
# benches. seq_rc.spice (subcircuit seq_rc): the kit cells that the gate netlist uses,
# extracted from the kit's layouts with Magic (junction areas and the cells' own wiring), and
# every net with the Liberty's default wire load, for the sequencer's own benches (seq_timing,
# standby_clk).
build/seq/hd/done: build/seq/seq_gates.v scripts/extract_hd.tcl
	rm -rf build/seq/hd && mkdir -p build/seq/hd
	cd build/seq/hd && HD_OUT=$(CURDIR)/build/seq/hd \
	  HD_CELLS="$$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' ../seq_gates.v | sort -u | tr '\n' ' ')" \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/scripts/extract_hd.tcl > ../extract_hd.log 2>&1
	touch $@

build/seq/seq.spice: build/seq/seq_gates.v scripts/v2spice.py
	$(PYTHON) scripts/v2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice "$(SEQ_PORTS)" $@

build/seq/seq_rc.spice: build/seq/seq_gates.v scripts/v2spice.py build/seq/hd/done build/seq/hd_tt.lib
	$(PYTHON) scripts/v2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice "$(SEQ_PORTS)" $@ \
	  build/seq/hd build/seq/hd_tt.lib seq_rc

# Generated sources are committed; this remakes them so that a stale copy shows in git diff.
generated:
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_seq_timing.py

signoff: build
	signoff run signoff/sram16x16.toml -j $$(scripts/jobs.sh)

# ngspice runs at once for the crossings, and the benches (default: every block's shortest)
CROSS_J ?= 1
CROSS_BENCHES ?= sa,column,periph_access,periph_standby,retpath,snm,wm,loop,startup,retention
crossings: build
	$(PYTHON) scripts/crossings.py -j $(CROSS_J) --benches $(CROSS_BENCHES)

test:
	$(PYTHON) -m pytest -q tests

# The long retention bench (benches/longret.sp) at every corner: no row names it, so signoff
# run leaves it out. LONGRET_JOBS macro runs at once (about 3.5 GB each). The printed figures
# stay in build/long-retention.txt, the runs' logs and spec/values.csv in build/long-retention/.
LONGRET_CORNERS ?= tt,ss_cold,ff_hot,sf_hot,fs_hot
LONGRET_JOBS ?= 2
long-retention: build
	signoff sim signoff/sram16x16.toml longret --corner $(LONGRET_CORNERS) --samples 0 \
	  -j $(LONGRET_JOBS) --out build/long-retention > build/long-retention.txt 2>&1; \
	  rc=$$?; cat build/long-retention.txt; exit $$rc

# The whole macro from a power-up from 0 V (benches/powerup_fast.sp, powerup_slow.sp): no row
# names them, so signoff run leaves them out. POWERUP_JOBS macro runs at once (about 3.5 GB each).
POWERUP_CORNERS ?= tt,ss_cold
POWERUP_JOBS ?= 2
power-up: build
	{ signoff sim signoff/sram16x16.toml powerup_fast --corner $(POWERUP_CORNERS) --samples 0 \
	    -j $(POWERUP_JOBS) --out build/power-up/fast && \
	  signoff sim signoff/sram16x16.toml powerup_slow --corner $(POWERUP_CORNERS) --samples 0 \
	    -j $(POWERUP_JOBS) --out build/power-up/slow; } > build/power-up.txt 2>&1; \
	  rc=$$?; cat build/power-up.txt; exit $$rc

clean:
	rm -rf build
