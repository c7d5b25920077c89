SHELL := /bin/bash
# strand-scout: thin targets over bin/strand-scout (README.md).
CORNER ?= tt_025C_1v80
TCLSH  ?= tclsh
LIB     = build/lib/plain/$(CORNER)/strand_hd.lib
STAMP   = @echo "== $@: $$(date -u +%H:%M:%S)"

.PHONY: setup lib check test signoff

setup:
	@mkdir -p build

# The main job: characterise the default cells at the default corner.
lib: setup
	$(STAMP) start
	$(TCLSH) bin/strand-scout lib -corner $(CORNER) -out $(LIB)
	$(STAMP) end

test: setup
	$(STAMP) start
	$(TCLSH) tests/all.tcl
	$(STAMP) end

signoff: setup
	$(STAMP) start
	signoff run signoff/hd_plain.toml | tee build/signoff.out; test "$${PIPESTATUS[0]}" = 0
	$(STAMP) end

# Every test, the library built afresh (signoff's rebuilt check holds the committed one to it),
# then signoff.
check: test lib signoff
