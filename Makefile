PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQUENCER := build/rtl/sequencer.vvp build/rtl/sequencer_model.spice
LAYOUTS := build/layout/adder.gds build/layout/dac.gds

.PHONY: all netlists layout test check check-lo-pulse check-lo-lock extracted crossings crossings-process crossings-duty layout-png plots clean

all: netlists layout
	$(SIGNOFF) sim signoff/walkphase.toml states --corner tt

netlists: $(NETLISTS) $(SEQUENCER)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }

# the committed pictures of the drawn core
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/adder.gds -rd png=doc/adder_layout.png -rd width=1600 -rd height=320
	klayout -zz -r layout/png.py -rd gds=build/layout/dac.gds -rd png=doc/dac_layout.png -rd width=640 -rd height=960

# an empty HOME has no .xschem, without which xschem can exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the top level runs the sequencer's RTL in Icarus through d_cosim, which must
# be given the exact file that iverilog wrote. Its outputs lag by 1 ns, about
# the routed code path's delay at the slow corner.
build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $^

build/rtl/sequencer_model.spice: build/rtl/sequencer.vvp
	echo '* written by make from rtl/sequencer.sv and rtl/sequencer_cosim.sv' > $@
	echo '.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$(abspath $<)"] delay=1e-9' >> $@

test:
	$(PYTHON) -m pytest -q tests

check: netlists layout test
	@mkdir -p build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config > $$log 2>&1; status=$$?; cat $$log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# the states bench must refuse a pulse LO and a divider that has lost lock
check-lo-pulse: extracted
	$(PYTHON) benches/lo_checks.py pulse build/lo_checks/pulse

check-lo-lock: extracted
	$(PYTHON) benches/lo_checks.py lock build/lo_checks/lock

extracted: netlists layout
	$(SIGNOFF) extract signoff/walkphase.toml $$($(PYTHON) -c 'from walkphase.kitcorner import drawn_cells; print(*drawn_cells())')

# crossings of the corners, outside CI; the results are recorded in the README
crossings: crossings-process crossings-duty check-lo-lock

crossings-process: extracted
	$(PYTHON) benches/crossings.py process build/crossings/process

crossings-duty: extracted
	$(PYTHON) benches/crossings.py duty build/crossings/duty

# the datasheet plots, from a whole signoff run of the main configuration; they
# need matplotlib, which the pinned CI environment leaves out
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)
plots:
	$(PYTHON) doc/plots.py build/signoff/walkphase/spec "$(RUN)"

clean:
	rm -rf build
