CONFIG := signoff/sampler.toml
VVP := build/rtl/sequencer_cosim.vvp
RTL := rtl/sequencer_cosim.sv rtl/sweep_sequencer.sv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl netlists layout extract layout-png sweep test tcltest signoff cpu margin preamp settling pedestal-edges \
	crossings offset-corners systematic-offset sweep-worst-phase preamp-edge kickback distribution plots clean

all: rtl netlists

# BUILD
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sequencer_cosim $(RTL)

# The string and the benches' tap lines are written by one script, so the
# committed copies must match it.
netlists:
	tclsh scripts/dac_netlist.tcl | cmp - circuits/dac.spice
	tclsh scripts/dac_netlist.tcl lines | cmp - circuits/dac_lines.spice

# Magic exits with status 0 even when its script stops on an error, so the
# GDS is removed first and must exist afterwards.
layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	$(MAGIC) layout/core.tcl < /dev/null > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	test -s build/layout/core.gds || (cat build/layout.log; exit 1)

# Decks run by hand take the core from its extraction.
extract: layout
	signoff extract signoff/core.toml core

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png

# MAIN JOB
# The sequencer runs in d_cosim from its compiled RTL, and signoff extracts
# the core from its GDS, so both are built first.
sweep: rtl layout
	signoff sim $(CONFIG) sweep --corner tt

# The sweep at slow_cold with its samples at the worst phase, 15 degrees past
# a multiple of 30, where the margin is 1.5 mV at the comparator. A count
# outside its window is recorded, not failed, but a run without a count error
# fails.
sweep-worst-phase: rtl extract
	mkdir -p build/decks
	rm -f build/decks/sweep_worst_phase.txt
	-signoff sim $(CONFIG) sweep --corner slow_cold --at sample_phase=15 \
		--out build/signoff/sweep_worst_phase
	cat build/signoff/sweep_worst_phase/spec/sweep/*/post.log > build/decks/sweep_worst_phase.txt
	grep -h "^sample_phase_deg = " build/signoff/sweep_worst_phase/spec/sweep/*/run.log >> build/decks/sweep_worst_phase.txt
	grep -E "^(tap_|ideal_|above_|against_sign|least_margin|count_error|sample_phase_deg)" build/decks/sweep_worst_phase.txt
	grep -q "^count_error = " build/decks/sweep_worst_phase.txt

# TESTS
test: all layout
	tclsh tests/all.tcl
	signoff run signoff/core.toml; core=$$?; signoff run $(CONFIG) && [ $$core -eq 0 ]
	tclsh scripts/cpu_table.tcl

tcltest: rtl
	tclsh tests/all.tcl

signoff: all layout
	signoff run signoff/core.toml; core=$$?; signoff run $(CONFIG) && [ $$core -eq 0 ]

cpu:
	tclsh scripts/cpu_table.tcl

# REVIEW RUNS
margin:
	tclsh scripts/margin_table.tcl

preamp-edge: extract
	for corner in fast_hot tt slow_cold; do tclsh scripts/run_deck.tcl $$corner benches/preamp_edge.sp || exit 1; done

kickback: extract
	for corner in fast_hot tt slow_cold; do tclsh scripts/run_deck.tcl $$corner benches/kickback.sp || exit 1; done

preamp: extract
	for corner in fast_hot tt slow_cold; do tclsh scripts/run_deck.tcl $$corner benches/preamp.sp || exit 1; done

settling: extract
	tclsh scripts/run_deck.tcl slow_cold benches/settling.sp

pedestal-edges: extract
	tclsh scripts/run_deck.tcl fast_hot benches/pedestal_edges.sp

# Each block's shortest bench once at every crossing, three runs at a time
crossings: extract
	tclsh scripts/crossings.tcl 3

offset-corners: extract
	mkdir -p build/decks
	for corner in slow_cold fast_hot; do \
		signoff sim $(CONFIG) offset --corner $$corner --samples 30 -j 3 \
			--out build/signoff/offset.$$corner > build/decks/offset_sigma.$$corner.txt || exit 1; \
		grep "row offset_sigma" build/decks/offset_sigma.$$corner.txt || exit 1; \
	done

# Trip point minus held through the string, rail at four times the tap, two
# runs at a time. A run that prints no figure fails the target after the table.
OFFSET_TAPS := 0 8 32 56 63
OFFSET_CORNERS := tt slow_cold fast_hot

systematic-offset: extract
	mkdir -p build/decks
	rm -f build/decks/offset.*.tap*.txt
	status=0; \
	for corner in $(OFFSET_CORNERS); do for tap in $(OFFSET_TAPS); do echo $$corner $$tap; done; done | \
		xargs -P 2 -n 2 sh -c 'tclsh scripts/run_deck.tcl $$0 benches/offset.sp tap=$$1 > build/decks/offset.$$0.tap$$1.txt' \
		|| status=1; \
	printf '%-5s' tap; for corner in $(OFFSET_CORNERS); do printf '%12s' $$corner; done; echo " (offset_mv)"; \
	for tap in $(OFFSET_TAPS); do \
		printf '%-5s' $$tap; \
		for corner in $(OFFSET_CORNERS); do \
			value=$$(sed -n 's/^.* offset_mv = //p' build/decks/offset.$$corner.tap$$tap.txt 2>/dev/null); \
			if [ -z "$$value" ]; then value=withheld; status=1; fi; \
			printf '%12s' $$value; \
		done; echo; \
	done; \
	exit $$status

# Every tap of the string swept on the model, with the parameters of the last
# sign-off run at tt. The plot shows taps 16 to 48.
MODEL_PARAMS ?= build/signoff/sampler/spec/model/tt/sampler_model.params

distribution:
	tclsh scripts/distribution.tcl $(MODEL_PARAMS) doc/distribution.png

# The datasheet's curves from runs of the extracted core
plots: extract
	tclsh scripts/plots.tcl 3

clean:
	rm -rf build
