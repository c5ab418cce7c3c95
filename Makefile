XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/tapox_*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))
SEQ_PORTS := CLK RST_N EN RD A RANGE PGM DIN WL PRE CLE STB RANGE_Q FGP PD INHB BUSY SETTLE
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist seq cosim decks layout extracted readback test unit signoff trip-seeds crossings mismatch-table clean

all: netlist seq cosim decks layout extracted

netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice -N $*.spice $<
	@grep -q '^.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

seq: build/spice/tapox_seq.spice

# abc can hang on a long TMPDIR when TERM is unset or dumb
build/synth/tapox_seq.v: rtl/tapox_seq.sv synth/tapox_seq.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/tapox_seq.log -c synth/tapox_seq.tcl

build/spice/tapox_seq.spice: build/synth/tapox_seq.v synth/verilog_to_spice.tcl
	tclsh synth/verilog_to_spice.tcl -ports "$(SEQ_PORTS)" $< $@

# sequencer RTL for d_cosim in the whole-macro benches
cosim: build/sim/seq_cosim.so

build/sim/seq_cosim.so: benches/seq_cosim.v rtl/tapox_seq.sv
	@mkdir -p build/sim
	cd build/sim && ngspice vlnggen -- --top-module seq_cosim -Wno-UNUSEDSIGNAL ../../benches/seq_cosim.v ../../rtl/tapox_seq.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }

# the generated decks and top netlist are committed; these rules check they are current
decks: spice/tapox.spice benches/readback.sp benches/access.sp benches/seq_cosim.spice benches/program.sp

benches/seq_cosim.spice: benches/gen_cosim.tcl
	tclsh benches/gen_cosim.tcl

benches/program.sp: benches/gen_program.tcl scripts/netlist.tcl spice/tapox_column.spice $(NETLISTS)
	tclsh benches/gen_program.tcl

spice/tapox.spice: spice/gen_top.tcl scripts/netlist.tcl
	tclsh spice/gen_top.tcl > $@

benches/readback.sp benches/access.sp: benches/gen_decks.tcl scripts/pattern.tcl
	tclsh benches/gen_decks.tcl

# the column layout, written from scratch into build/mag and build/gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tapox_column.tcl > build/layout.log 2>&1 < /dev/null || { tail -20 build/layout.log; exit 1; }
	@grep '^drc ' build/layout.log
	@! grep -q 'layout failed' build/layout.log

# Magic's flat extraction of the column draws every finger as a device of its own. The benches
# simulate a copy in which each group of parallel fingers is one instance with m, because
# ngspice's time grows with the instance count. Both are remade with every layout.
EXTRACTED := build/extracted/tapox_column_merged.spice

extracted: $(EXTRACTED)

$(EXTRACTED): layout $(NETLISTS) spice/tapox_column.spice scripts/parallel.tcl
	signoff extract signoff/column.toml tapox_column
	tclsh scripts/parallel.tcl build/extracted/tapox_column.spice $@

readback: all
	tclsh scripts/readback.tcl

unit:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit signoff

# longer runs outside CI: the trip with 20 seeds at the two extreme corners, and the short
# benches at the crossings of the supply, temperature and passive ranges
trip-seeds: all
	signoff sim signoff/tapox.toml trip --corner ss_cold --samples 20 --out build/signoff/trip-seeds-ss_cold
	signoff sim signoff/tapox.toml trip --corner ff_hot --samples 20 --out build/signoff/trip-seeds-ff_hot

crossings: all
	signoff run scripts/crossings.toml --out build/signoff/crossings

# the trip with mismatch in one group of blocks at a time, two seeds each
MISMATCH_GROUPS := tapox_clamp tapox_refbranch tapox_precharge tapox_preamp tapox_latch \
	"tapox_bitcell tapox_fgdrv tapox_wsdrv tapox_rlbuf tapox_bias"
mismatch-table: all
	@for group in $(MISMATCH_GROUPS); do \
		out=build/signoff/mismatch-$$(echo $$group | tr ' ' '-'); \
		TAPOX_MISMATCH_BLOCKS="$$group" signoff sim signoff/tapox.toml trip --schematic --corner tt --samples 2 --out $$out > $$out.log 2>&1 || exit 1; \
		echo "$$group: $$(grep -E '^trip tt mismatch' $$out.log)"; \
	done

clean:
	rm -rf build
