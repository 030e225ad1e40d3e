CONFIG := signoff/sampler.toml
VVP := build/rtl/sequencer_cosim.vvp
RTL := rtl/sequencer_cosim.sv rtl/sweep_sequencer.sv

.PHONY: all rtl netlists sweep test tcltest signoff cpu margin preamp settling pedestal-edges clean

all: rtl netlists

# BUILD
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sequencer_cosim $(RTL)

# The string is written by its script, so the committed copy must match it.
netlists:
	tclsh scripts/dac_netlist.tcl | cmp - circuits/dac.spice

# MAIN JOB
sweep: rtl
	signoff sim $(CONFIG) sweep --corner tt

# TESTS
test: all
	tclsh tests/all.tcl
	signoff run $(CONFIG)
	tclsh scripts/cpu_table.tcl

tcltest: rtl
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

cpu:
	tclsh scripts/cpu_table.tcl

# REVIEW RUNS
margin:
	tclsh scripts/margin_table.tcl

preamp:
	for corner in fast_hot tt slow_cold; do tclsh scripts/run_deck.tcl $$corner benches/preamp.sp || exit 1; done

settling:
	tclsh scripts/run_deck.tcl slow_cold benches/settling.sp

pedestal-edges:
	tclsh scripts/run_deck.tcl fast_hot benches/pedestal_edges.sp

clean:
	rm -rf build
