SHELL := /bin/bash
CORNER ?= tt_025C_1v80
TCLSH  ?= tclsh
STAMP   = @echo "== $@: $$(date -u +%H:%M:%S)"

.PHONY: setup lib sample check test peers signoff

setup:
	@mkdir -p build

# every default cell at one corner, into build/lib/plain/$(CORNER)
lib: setup
	$(STAMP) start
	$(TCLSH) bin/strand-scout lib -corner $(CORNER)
	$(STAMP) end

# the sample that CI rebuilds afresh, into build/lib/sample/tt_025C_1v80
sample: setup
	$(STAMP) start
	$(TCLSH) bin/strand-scout sample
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

signoff: setup
	$(STAMP) start
	signoff run signoff/hd_plain.toml | tee build/signoff.out; test "$${PIPESTATUS[0]}" = 0
	$(STAMP) end

check: test sample peers signoff
