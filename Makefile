# Panif build and test

SHELL := /bin/bash
CELLS := lna lo_buffer mixer if_amp bias comparator dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := lna lo_buffer mixer
LAYOUTS := $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)
FOLDED := $(DRAWN:%=build/folded/%.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
SIGNOFF_CONFIG := signoff/panif.toml
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3

SIM := signoff sim $(SIGNOFF_CONFIG)

.PHONY: all netlists logic layouts folded layout-plots datasheet core flow model typ corners crossings mc match match-dac cal twice unit sar signoff pending cpu test clean

all: netlists logic layouts folded

# Build leaf netlists from the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Draw the core cells in Magic, each in a folder of its own
# Magic's device generators write their subcells into the current folder.
define drawn_cell
build/layout/$(1)/$(1).gds: layout/$(1).tcl layout/draw.tcl
	rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && $(MAGIC) ../../../layout/$(1).tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $$@ || { echo "magic wrote no GDS for $(1)"; exit 1; }

# Extract a drawn cell and fold its parallel fingers for the whole-circuit benches
build/folded/$(1).spice: build/layout/$(1)/$(1).gds build/xschem/$(1).spice signoff/$(1).toml scripts/fold_fingers.py
	signoff extract signoff/$(1).toml $(1)
	@mkdir -p build/folded
	python3 scripts/fold_fingers.py $(1) build/extracted/$(1).spice build/xschem/$(1).spice $$@
endef
$(foreach cell,$(DRAWN),$(eval $(call drawn_cell,$(cell))))

layouts: $(LAYOUTS)

folded: $(FOLDED)

# Run the benches of the datasheet's plots at every corner, the gain over IF frequency at typical, and draw them
datasheet: all layout-plots
	signoff sim $(SIGNOFF_CONFIG) lna_noise lna_sp frontend model --samples 0 -j $(JOBS) --out build/datasheet
	signoff sim benches/datasheet.toml if_gain -j $(JOBS) --out build/datasheet_if
	python3 scripts/datasheet_plots.py build/datasheet/spec build/datasheet_if/spec doc

# Draw the layout pictures of the documents from the GDS
layout-plots: layouts
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Sign off the drawn cells alone
core: netlists layouts
	@for cell in $(DRAWN); do \
	  echo "signoff run signoff/$$cell.toml"; \
	  signoff run signoff/$$cell.toml -j $(JOBS) || exit 1; \
	done

# Build the offset search for d_cosim
# vlnggen names its library after the first .v argument, so .sv sources leave a file called .so.
logic: build/logic/offset_search.so

build/logic/offset_search.so: rtl/offset_search.sv rtl/offset_search_cosim.sv
	@rm -rf build/logic && mkdir -p build/logic/vlnggen $(HOME)
	cd build/logic/vlnggen && ngspice vlnggen -- --x-initial-edge ../../../rtl/offset_search_cosim.sv \
	  ../../../rtl/offset_search.sv > ../vlnggen.log 2>&1 || { tail -20 ../vlnggen.log; exit 1; }
	mv build/logic/vlnggen/.so $@

# Run the search's own testbench, its reset test and its bench around a real-number model
sar:
	bash tests/sar/run_tb.sh
	sh tests/sar/run_reset.sh
	sh tests/sar/run_sar_bench.sh

# Take the search through the OpenROAD flow on sky130hd
flow:
	sh flow/run.sh

# Run the whole circuit at typical
typ: all
	$(SIM) frontend --corner tt -j 1 --out build/typ

# Run every corner of the short benches and the whole circuit, without mismatch
corners: all
	$(SIM) lna_noise lna_sp startup restart headroom frontend --samples 0 -j $(JOBS) --out build/corners

# Run the block benches, the transistor chain and the real-number model at every corner
model: all
	$(SIM) model -j $(JOBS) --out build/model

# Run the shortest bench of each block at the crossings of the ranges, outside the sign-off
crossings: all
	signoff sim benches/crossings.toml lna_noise lna_sp startup restart headroom comparator_offset \
	  lna_block lo_buffer_block mixer_block frontend -j $(JOBS) --out build/crossings

# Run the offset search over the mismatch samples of the rows
mc: all
	$(SIM) cal -j $(JOBS) --out build/mc

# Run the I/Q matching benches over mismatch samples and print their spread
match: all
	signoff sim benches/match.toml match_iq --corner tt,ss_cold --samples 30 -j $(JOBS) --out build/match_iq
	signoff sim benches/match.toml match_if --corner tt --samples 40 -j $(JOBS) --out build/match_if
	signoff sim benches/match.toml match_off --corner tt,ss_cold --samples 0 -j $(JOBS) --out build/match_off
	set -o pipefail; python3 scripts/matchmeas.py report build/match_iq/spec build/match_if/spec build/match_off/spec \
	  | tee build/match.txt

# Run one DAC unit against one 32-finger bit over mismatch samples
match-dac: all
	signoff sim benches/match.toml dac_match --samples 100 -j $(JOBS) --out build/match_dac
	python3 scripts/dacmatch.py build/match_dac/spec/values.csv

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

# Print the CPU seconds of one frontend, cal and poweron run from the sign-off
cpu:
	@for bench in frontend cal poweron; do \
	  report=$$(ls build/signoff/panif/spec/$$bench/tt*/cputime.txt 2>/dev/null | head -1); \
	  [ -n "$$report" ] || { echo "no CPU time recorded for $$bench"; exit 1; }; \
	  echo "CPU seconds of one $$bench run at tt: $$(sed -n 's/.*= *//p' $$report)"; \
	done

test: all unit sar signoff pending cpu

clean:
	rm -rf build
