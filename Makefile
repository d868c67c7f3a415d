# Panif build and test

SHELL := /bin/bash
CELLS := lna lo_buffer mixer if_amp bias comparator dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
SIGNOFF_CONFIG := signoff/panif.toml
JOBS ?= $(shell nproc)

SIM := signoff sim $(SIGNOFF_CONFIG)

.PHONY: all netlists logic typ corners mc cal twice unit sar signoff pending cpu test clean

all: netlists logic

# Build leaf netlists from the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Build the offset search for d_cosim
# vlnggen names its library after the first .v argument, so .sv sources leave a file called .so.
logic: build/logic/offset_search.so

build/logic/offset_search.so: rtl/offset_search.sv rtl/offset_search_cosim.sv
	@rm -rf build/logic && mkdir -p build/logic/vlnggen $(HOME)
	cd build/logic/vlnggen && ngspice vlnggen -- --x-initial-edge ../../../rtl/offset_search_cosim.sv \
	  ../../../rtl/offset_search.sv > ../vlnggen.log 2>&1 || { tail -20 ../vlnggen.log; exit 1; }
	mv build/logic/vlnggen/.so $@

# Run the search's own testbench
sar:
	bash tests/sar/run_tb.sh

# Run the whole circuit at typical
typ: all
	$(SIM) frontend --corner tt -j 1 --out build/typ

# Run every corner of the short benches and the whole circuit, without mismatch
corners: all
	$(SIM) lna_noise lna_sp startup headroom frontend --samples 0 -j $(JOBS) --out build/corners

# Run the offset search over the mismatch samples of the rows
mc: all
	$(SIM) cal -j $(JOBS) --out build/mc

# Run the start-up search from a supply ramp and from the operating point
cal: all
	$(SIM) poweron cal --corner tt --samples 0 -j 2 --out build/cal

# Run two enables without reset in the whole circuit
twice: all
	$(SIM) twice --corner tt -j 1 --out build/twice

# Run the project's own tests
unit:
	python3 -m unittest discover -s tests/unit -v

# Sign off every configuration, then show what is still open
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Print the CPU seconds of one frontend run and one cal run from the sign-off
cpu:
	@for bench in frontend cal; do \
	  report=$$(ls build/signoff/panif/spec/$$bench/tt*/cputime.txt 2>/dev/null | head -1); \
	  [ -n "$$report" ] || { echo "no CPU time recorded for $$bench"; exit 1; }; \
	  echo "CPU seconds of one $$bench run at tt: $$(sed -n 's/.*= *//p' $$report)"; \
	done

test: all unit sar signoff pending cpu

clean:
	rm -rf build
