PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
PYTHON_EXE ?= python3

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES = lna_input lna_second lna_bias lna_rail
NETLISTS = $(LEAVES:%=build/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist fit test check review plots powersweep crossings qsweep noiseparams straps p1db layout layout-plot spacing model touchstone datasheet-plots datasheet-tables inductors
.DELETE_ON_ERROR:

all: netlist layout
	tclsh benches/table.tcl

netlist: $(NETLISTS)

# xschem can exit 0 without writing a netlist when many start at once, so the
# recipe checks that the .subckt is there.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# LAYOUT
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/klamp_core.gds

build/layout/devices.gds: layout/pcells.py $(NETLISTS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/pcells.py

# Magic exits 0 after a script error, so the recipe checks its log as well.
build/klamp_core.gds: layout/klamp_core.tcl build/layout/devices.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/klamp_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@if grep -q "^Error\|error while" build/layout/magic.log || [ ! -s $@ ]; then tail -20 build/layout/magic.log >&2; rm -f $@; exit 1; fi

# M1.e and TM2.bR read by whole run, which the kit's DRC deck reads one pair
# of edges at a time
spacing: build/klamp_core.gds
	$(PYTHON_EXE) layout/spacing.py build/klamp_core.gds klamp_core

layout-plot: build/klamp_core.gds
	$(PYTHON_EXE) layout/plot.py build/klamp_core.gds doc/klamp_core_layout.png

# MODEL
model: build/klamp.osdi

build/klamp.osdi: model/klamp.va
	@mkdir -p build
	openvaf model/klamp.va -o $@

fit:
	tclsh fit/noise_fit.tcl

plots: netlist layout
	tclsh benches/plot.tcl

review: netlist layout
	tclsh benches/review.tcl

qsweep: netlist layout
	tclsh benches/qsweep.tcl

noiseparams: netlist layout
	tclsh benches/noiseparams.tcl

test: netlist
	tclsh tests/all.tcl

inductors:
	tclsh benches/inductors.tcl

powersweep: netlist layout
	tclsh benches/powersweep.tcl

crossings: netlist layout
	tclsh benches/crossings.tcl

straps: netlist
	tclsh benches/straps.tcl

# The transistor run takes about 42 minutes; the model's runs in seconds, on
# the card and OSDI file that the model bench leaves in its run folder.
p1db: netlist layout
	tclsh benches/p1db.tcl

# DATASHEET
# The plots and tables read the folders that signoff run and make powersweep
# left in build/, and run nothing themselves.
touchstone: netlist layout
	tclsh benches/touchstone.tcl

datasheet-plots:
	tclsh benches/datasheet_plots.tcl

datasheet-tables:
	tclsh benches/datasheet.tcl

check: netlist test layout spacing model
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; status=$$?; \
	  cat build/$$(basename $$config .toml).signoff.txt; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.txt); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict (exit $$status)" >&2; exit 1;; esac; \
	  [ $$status -eq 0 ] || exit 1; \
	done
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
