SHELL := /bin/bash
CORNER  ?= tt_025C_1v80
NETLIST ?= plain
# BENCH_CELLS=sample has the simulating benches judge the sample cells alone, as CI does
BENCH_CELLS ?=
TCLSH   ?= tclsh
STAMP    = @echo "== $@: $$(date -u +%H:%M:%S)"

.PHONY: setup lib extract sample reduce check test peers signoff

setup:
	@mkdir -p build

# Every default cell at one corner, into build/lib/$(NETLIST)/$(CORNER). NETLIST=reduced takes
# the netlists of `make reduce`.
lib: setup
	$(STAMP) start
	$(TCLSH) bin/strand-scout lib -corner $(CORNER) -netlist $(NETLIST)
	$(STAMP) end

# Magic's extractions of the default cells, with R and C into build/rc and with C alone into
# build/rc_c
extract: setup
	$(STAMP) start
	$(TCLSH) bin/strand-scout extract
	$(TCLSH) bin/strand-scout extract -mode c
	$(STAMP) end

# The samples that CI rebuilds afresh, into build/lib/sample/plain and build/lib/sample/reduced.
# The sample cells are reduced first, into build/reduced.
sample: setup extract ext
	$(STAMP) start
	$(TCLSH) bin/strand-scout sample
	$(TCLSH) bin/strand-scout reduce -sample 1
	$(TCLSH) bin/strand-scout sample -netlist reduced
	$(STAMP) end

# every default cell's reduced netlist, each net's order chosen by playback
reduce: setup extract ext
	$(STAMP) start
	$(TCLSH) bin/strand-scout reduce
	$(STAMP) end

# CharLib as a peer on the combinational cells, into build/peers/charlib
peers: setup
	$(STAMP) start
	peers/charlib/setup.sh
	$(TCLSH) peers/charlib/run.tcl
	$(STAMP) end

test: setup
	$(STAMP) start
	$(TCLSH) tests/all.tcl
	$(STAMP) end

# Both libraries, each verdict kept for .ci/run. The playback bench needs the reduced netlist
# of every cell it judges, so with every cell judged `make reduce` comes first.
signoff: setup extract ext $(if $(BENCH_CELLS),,reduce)
	$(STAMP) start
	STRAND_BENCH_CELLS=$(BENCH_CELLS) signoff run signoff/hd_plain.toml | tee build/signoff_plain.out; test "$${PIPESTATUS[0]}" = 0
	STRAND_BENCH_CELLS=$(BENCH_CELLS) signoff run signoff/hd_rc.toml | tee build/signoff_rc.out; test "$${PIPESTATUS[0]}" = 0
	$(STAMP) end

check: ext-test test extract sample peers signoff

# the numerical extension strandnum, into build/ext, and its ctest tests
.PHONY: ext ext-test
ext:
	$(STAMP) start
	cmake -S ext -B build/ext -DCMAKE_BUILD_TYPE=Release && cmake --build build/ext -j 2
	$(STAMP) end

ext-test: ext
	ctest --test-dir build/ext --output-on-failure
