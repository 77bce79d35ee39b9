PYTHON ?= python3
HOST_PYTHON := $(shell command -v python3)

# the pinned measurement environment, which the benches run under signoff too
VENV := build/venv
PINNED := numpy==2.2.6 scipy==1.15.3 pytest==8.3.5
export PATH := $(abspath $(VENV))/bin:$(PATH)
XSCHEM ?= xschem
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQUENCER := build/rtl/sequencer.vvp build/rtl/sequencer_model.spice
DRAWN := adder dac output_driver divider lo_buffer ref_weighting
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: all venv netlists layout merged test check check-lo-pulse check-lo-lock extracted crossings crossings-process crossings-duty skew-split layout-png plots clean

all: venv netlists layout merged decoder
	$(SIGNOFF) sim signoff/walkphase.toml states --corner tt

venv: $(VENV)/pinned

$(VENV)/pinned:
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PINNED)
	echo $(PINNED) > $@

netlists: $(NETLISTS) $(SEQUENCER)

layout: $(LAYOUTS)

# signoff's extraction writes every finger as a device of its own, and the
# benches simulate each schematic device's fingers merged back into one. The
# extraction comes from the cell's own configuration, which simulates it unmerged.
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml walkphase/merge.py
	@mkdir -p build/extracted build/merged
	$(SIGNOFF) extract signoff/$*.toml $* --to build/extracted
	$(PYTHON) walkphase/merge.py build/extracted/$*.spice build/xschem/$*.spice $@

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }

# the committed pictures of the drawn core
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/adder.gds -rd png=doc/adder_layout.png -rd width=1600 -rd height=320
	klayout -zz -r layout/png.py -rd gds=build/layout/dac.gds -rd png=doc/dac_layout.png -rd width=640 -rd height=960
	klayout -zz -r layout/png.py -rd gds=build/layout/divider.gds -rd png=doc/divider_layout.png -rd width=1600 -rd height=504
	klayout -zz -r layout/png.py -rd gds=build/layout/lo_buffer.gds -rd png=doc/lo_buffer_layout.png -rd width=1640 -rd height=800
	klayout -zz -r layout/png.py -rd gds=build/layout/output_driver.gds -rd png=doc/output_driver_layout.png -rd width=1600 -rd height=830
	klayout -zz -r layout/png.py -rd gds=build/layout/ref_weighting.gds -rd png=doc/ref_weighting_layout.png -rd width=820 -rd height=1600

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

test: venv
	$(PYTHON) -m pytest -q tests

check: venv netlists layout merged decoder test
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

extracted: netlists layout merged decoder-extracted

# crossings of the corners, outside CI; the results are recorded in the README
crossings: crossings-process crossings-duty check-lo-lock

crossings-process: extracted
	$(PYTHON) benches/crossings.py process build/crossings/process

crossings-duty: extracted
	$(PYTHON) benches/crossings.py duty build/crossings/duty

# the quadrature skew with the mismatch of the LO buffer alone and of the divider
# alone, and each pair's share from its sensitivity, outside CI. The benches and
# their rows go into a private copy of the configuration, so CI never runs them.
SPLIT_CORNER ?= fast_hot
SPLIT_SAMPLES ?= 20
SPLIT := build/skew_split/$(SPLIT_CORNER)
skew-split: venv netlists layout merged benches/skew_split.toml
	@mkdir -p $(SPLIT)
	cat signoff/walkphase.toml benches/skew_split.toml > $(SPLIT)/walkphase.toml
	$(SIGNOFF) sim -j 3 $(SPLIT)/walkphase.toml skew_split --corner $(SPLIT_CORNER) \
	  --samples $(SPLIT_SAMPLES) --out $(SPLIT)/samples | tee $(SPLIT)/samples.log
	$(SIGNOFF) sim -j 1 $(SPLIT)/walkphase.toml skew_sensitivity --corner $(SPLIT_CORNER) \
	  --samples 0 --out $(SPLIT)/nominal | tee $(SPLIT)/nominal.log


# the datasheet plots, from a whole signoff run of the main configuration; they
# need matplotlib, which the pinned CI environment leaves out
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)
plots:
	$(HOST_PYTHON) doc/plots.py build/signoff/walkphase/spec "$(RUN)"

clean:
	rm -rf build

# the divider's output waveform, outside CI: states at each corner of WAVEFORM_CORNERS with the outputs'
# wiring and load at half and twice their value and the output MIMs (and any resistor in series with
# them) at the kit's low and high values, and the capacitor groups of the extracted divider removed
# one at a time at tt. WAVEFORM_ONLY picks variants, and WAVEFORM_SERIES ("MIM_SIDE RES_WIDTH
# RES_LENGTH", um) tries a high_po resistor in series with each MIM before it is drawn.
.PHONY: divider-waveform divider-waveform-groups
WAVEFORM_CORNERS ?= tt
WAVEFORM_ONLY ?=
WAVEFORM_SERIES ?=
WAVEFORM_LOG = build/divider_waveform/recorded_$(subst $(eval) ,_,$(strip $(WAVEFORM_CORNERS))).log
divider-waveform: venv netlists layout merged
	@mkdir -p build/divider_waveform
	$(PYTHON) benches/divider_waveform.py recorded build/divider_waveform/recorded --corners $(WAVEFORM_CORNERS) \
	  $(if $(WAVEFORM_ONLY),--only $(WAVEFORM_ONLY)) $(if $(WAVEFORM_SERIES),--series $(WAVEFORM_SERIES)) \
	  > $(WAVEFORM_LOG); status=$$?; cat $(WAVEFORM_LOG); exit $$status

divider-waveform-groups: venv netlists layout merged
	@mkdir -p build/divider_waveform
	$(PYTHON) benches/divider_waveform.py groups build/divider_waveform/groups > build/divider_waveform/groups.log; \
	  status=$$?; cat build/divider_waveform/groups.log; exit $$status

# the decoder through the stock flow: its GDS is the layout and the cell-call
# netlist written from its routed Verilog is the schematic
DECODER_FLOW := build/decoder/flow/results/sky130hd/decoder/base
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.PHONY: decoder decoder-extracted

decoder: build/decoder/decoder.gds build/decoder/decoder.v build/decoder/decoder.spice

$(DECODER_FLOW)/6_final.gds $(DECODER_FLOW)/6_final.v &: rtl/decoder.sv flow/run.sh $(wildcard flow/decoder/*)
	@mkdir -p build/decoder
	flow/run.sh build/decoder/flow flow/decoder/config.mk > build/decoder/flow.log 2>&1 || { tail -20 build/decoder/flow.log; exit 1; }

build/decoder/decoder.gds: $(DECODER_FLOW)/6_final.gds flow/decoder/pins_drawn.py
	$(PYTHON_EXE) flow/decoder/pins_drawn.py $< $@

build/decoder/decoder.v: $(DECODER_FLOW)/6_final.v
	cp $< $@

build/decoder/decoder.spice: build/decoder/decoder.v flow/decoder_spice.py
	$(PYTHON) flow/decoder_spice.py $< $(HD_SPICE) $@

decoder-extracted: decoder signoff/decoder.toml
	$(SIGNOFF) extract signoff/decoder.toml decoder --to build/extracted
