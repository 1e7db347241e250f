PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES = lna_input lna_second lna_bias lna_rail
NETLISTS = $(LEAVES:%=build/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist fit test check review plots powersweep crossings qsweep noiseparams
.DELETE_ON_ERROR:

all: netlist
	tclsh benches/table.tcl

netlist: $(NETLISTS)

# xschem can exit 0 without writing a netlist when many start at once, so the
# recipe checks that the .subckt is there.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

fit:
	tclsh fit/noise_fit.tcl

plots: netlist
	tclsh benches/plot.tcl

review: netlist
	tclsh benches/review.tcl

qsweep: netlist
	tclsh benches/qsweep.tcl

noiseparams: netlist
	tclsh benches/noiseparams.tcl

test: netlist
	tclsh tests/all.tcl

powersweep: netlist
	tclsh benches/powersweep.tcl

crossings: netlist
	tclsh benches/crossings.tcl

check: netlist test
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
