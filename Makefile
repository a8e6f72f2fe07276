# ----------------------------------------------------------------------------
# Makefile: IGURAM netlists, sequencer, stimuli and sign-off
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
LEAVES    := bitcell pdis wlclamp wdrv sa dec timer header iso iso_and2 iso_nand2 dff latch inbuf
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCENARIOS := march access retention shortpd wake sleep power mismatch holdread column
PRESETS   := retention shortpd holdread power

NETLISTS := $(foreach c,$(LEAVES),netlist/$(c).spice)
STIMULI  := $(foreach s,$(SCENARIOS),tests/cases/$(s).vec tests/cases/$(s).pins.spice) \
            $(foreach s,$(PRESETS),tests/cases/$(s).ic.spice)

export TMPDIR := /tmp

.PHONY: all netlists schematic-match seq stimuli layout generated unit test blocks crossings area flow model seqbench
.PHONY: mismatch300 curves setup-hold energy sa-wiring sense-budget tile clean

# ----------------------------------------------------------------------------
# build and the main job
# ----------------------------------------------------------------------------
all: generated
	signoff sim signoff/iguram.toml march --corner tt

generated: netlists seq stimuli layout

# ngspice keeps one of two definitions of a subcircuit and only warns, so a
# sub-schematic placed in two leaves is made a leaf of its own instead.
netlists: $(NETLISTS)
	@twice=$$(grep -h '^\.subckt' $(NETLISTS) | awk '{print $$2}' | sort | uniq -d); \
	if [ -n "$$twice" ]; then echo "subcircuits defined twice in netlist/: $$twice"; exit 1; fi

# a leaf's netlist also holds the sub-schematics it places, so any .sch counts
define leaf_rule
netlist/$(1).spice: cells/$(1)/$(1).sch $(wildcard cells/*/*.sch) tools/xnetlist.sh
	@mkdir -p netlist
	tools/xnetlist.sh $$< $$@
endef
$(foreach c,$(LEAVES),$(eval $(call leaf_rule,$(c))))

# leaf schematics against reference netlists of the same circuits
MATCHED      := bitcell pdis wdrv latch sa timer dffs dff header wlclamp iso iso_and2 dec
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

schematic-match:
	@mkdir -p build/schematic-match
	for cell in $(MATCHED); do \
	  tools/xnetlist.sh cells/$$cell/$$cell.sch build/schematic-match/$$cell.spice || exit 1; \
	done
	python3 tools/schematic_match.py --setup $(NETGEN_SETUP) --work build/schematic-match \
	  --netlists $(foreach c,$(MATCHED),build/schematic-match/$(c).spice) \
	  --reference $(wildcard tests/cases/schematic_reference/*.spice) -- $(MATCHED)

seq: spice/iguram_seq.spice

KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := CLK PD CEN RST_N BUSY SLEEP VDIS CLAMP ISO_N GRST RDY GCLK VDD VSS

spice/iguram_seq.spice: rtl/iguram_seq.sv rtl/synth.tcl tools/v2spice.py
	@mkdir -p build/rtl
	yosys -q -c rtl/synth.tcl -l build/rtl/synth.log > /dev/null
	python3 tools/v2spice.py build/rtl/iguram_seq.json --top iguram_seq \
	  --cells $(KIT_CELLS) --ports "$(SEQ_PORTS)" \
	  --source rtl/iguram_seq.sv --script rtl/synth.tcl --output $@

stimuli: $(STIMULI)

tests/cases/%.vec: tools/stimulus.py
	python3 tools/stimulus.py $*

tests/cases/%.pins.spice: tests/cases/%.vec tools/pwl.py
	python3 tools/pwl.py $< $@

# preset cells, written by stimulus.py with the vectors
tests/cases/%.ic.spice: tests/cases/%.vec ;

# ----------------------------------------------------------------------------
# the drawn column: GDS for sign-off, and a picture with two details enlarged
# ----------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/column.gds doc/plots/column_layout.png

# Magic exits 0 after a script error, so the GDS itself is the proof of a run.
build/layout/column.gds: layout/column.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: Magic wrote no $@"; exit 1; }
	@grep "^column:" build/layout/magic.log

doc/plots/column_layout.png: build/layout/column.gds tools/layout_png.py
	@mkdir -p doc/plots
	$(KLAYOUT_PY) tools/layout_png.py $< $@ --cell column --width 420 --height 1400 \
	  --detail 0 0 5.2 6.2 3 --detail -0.2 -11 5.4 -4.3 3

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------
unit:
	python3 -m pytest -q tests

# Generated files are committed: rebuild them all and require no difference.
test:
	$(MAKE) -B generated
	@if git rev-parse --git-dir > /dev/null 2>&1; then \
	  git diff --exit-code --stat -- netlist spice/iguram_seq.spice tests/cases \
	    || { echo "generated files differ from the committed ones"; exit 1; }; \
	fi
	$(MAKE) unit
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Block benches outside sign-off, figures in build/blocks/
blocks: generated build/sense/sa_wiring.spice
	@mkdir -p build/blocks
	for bench in seq header iso; do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner tt,ss_cold,ff_hot -j 2 \
	    --out build/blocks/$$bench | tee build/blocks/$$bench.txt; \
	done
	signoff sim benches/blocks/blocks.toml saoff --corner ss_cold,ff_hot --samples 20 -j 2 \
	  --out build/blocks/saoff | tee build/blocks/saoff.txt
	signoff sim benches/blocks/blocks.toml holder --corner ff_hot \
	  --out build/blocks/holder | tee build/blocks/holder.txt
	python3 benches/post/sa_loads.py --netlist netlist/sa.spice --extracted build/extracted/column.spice \
	  | tee build/blocks/sa_loads.txt
	signoff sim benches/blocks/blocks.toml seqjunction --corner ff_hot \
	  --out build/blocks/seqjunction | tee build/blocks/seqjunction.txt

# Each block's shortest bench where the ranges cross, figures in build/crossings/
CROSS        := benches/crossings/crossings.toml
CROSS_SUPPLY := hold decoder seq header iso saoff column access
CROSS_WIRING := column_wiring access_wiring

crossings: generated layout build/sense/sa_wiring.spice
	@mkdir -p build/crossings
	for bench in $(CROSS_SUPPLY); do \
	  signoff sim $(CROSS) $$bench --corner ss_hv_cold,ff_lv_hot -j 2 \
	    --out build/crossings/$$bench | tee build/crossings/$$bench.txt; \
	done
	for bench in $(CROSS_WIRING); do \
	  signoff sim $(CROSS) $$bench --corner ff_hot_wire_high,ss_cold_wire_low -j 2 \
	    --out build/crossings/$$bench | tee build/crossings/$$bench.txt; \
	done

# Macro area from the signed-off column, the periphery's devices and the flow
area: generated flow
	python3 tools/area.py --report build/signoff/column/report.json --flow build/flow/figures.txt \
	  --lef $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	  netlist/*.spice spice/column.spice spice/wclk.spice spice/iguram_seq.spice

# Sequencer through the stock OpenROAD flow, reports and figures in build/flow/
flow:
	@mkdir -p build/flow
	flow/run.sh build/flow | tee build/flow/figures.txt

# Model parameters and access time against the transistors' at every corner,
# as the sign-off runs them, figures in build/model/figures.txt. The figures
# stay outside the run folder, which signoff refuses when it holds a file of
# another writer.
MODEL_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_cold

model: generated
	@mkdir -p build/model
	signoff sim signoff/iguram.toml model --corner $(MODEL_CORNERS) -j 2 --out build/model/runs \
	  | tee build/model/figures.txt

seqbench:
	bash tb/run.sh

# 300 mismatch samples of the drawn column at ss_cold and ff_hot, outside CI
# (about 600 core-minutes), every sample listed in build/mc300.txt. The list
# stays outside the run folder, which signoff refuses when it holds a file of
# another writer.
mismatch300: generated
	@mkdir -p build
	signoff sim signoff/iguram.toml mismatch --corner ss_cold,ff_hot --samples 300 -j 4 \
	  --out build/mc300 | tee build/mc300.txt

# ----------------------------------------------------------------------------
# sense budget: the sense amplifier's offset against the least split at SAE
# ----------------------------------------------------------------------------
# holdread at every corner gives the least split and the common mode at SAE of
# that read; saoff runs 20 samples at each corner at that common mode, among
# the extracted wiring, with the holder holding a 0 and a 1; 20 mismatch samples at ss_cold and ff_hot add their
# least split unless SENSE_MISMATCH is empty. Table: build/sense/table.txt.
SENSE_CORNERS  := tt ss_cold ff_hot fs_cold sf_cold
SENSE_MISMATCH ?= 1
comma          := ,
space          := $(subst ,, )

sa-wiring: build/sense/sa_wiring.spice

build/sense/sa_wiring.spice: build/layout/column.gds tools/sense_budget.py
	@mkdir -p build/sense
	signoff extract signoff/column.toml column
	python3 tools/sense_budget.py wiring --netlist build/extracted/column.spice --output $@

build/sense/holdread.done: benches/holdread.sp tests/cases/holdread.pins.spice | generated
	@mkdir -p build/sense
	signoff sim signoff/iguram.toml holdread --corner $(subst $(space),$(comma),$(SENSE_CORNERS)) \
	  --samples 0 -j 2 --out build/sense/holdread | tee build/sense/holdread.log; \
	  echo "signoff sim holdread: exit status $${PIPESTATUS[0]}"
	touch $@

build/sense/mismatch.done: benches/mismatch.sp tests/cases/mismatch.pins.spice | generated
	@mkdir -p build/sense
	signoff sim signoff/iguram.toml mismatch --corner ss_cold,ff_hot --samples 20 -j 2 \
	  --out build/sense/mismatch | tee build/sense/mismatch.log; \
	  echo "signoff sim mismatch: exit status $${PIPESTATUS[0]}"
	touch $@

build/sense/saoff.done: build/sense/holdread.done build/sense/sa_wiring.spice benches/blocks/saoff.sp \
                        benches/blocks/sa_neighbours.spice benches/blocks/blocks.toml
	@mkdir -p build/sense/saoff
	for corner in $(SENSE_CORNERS); do \
	  vcm=$$(python3 tools/sense_budget.py common-mode --runs build/sense/holdread/spec/holdread \
	    --reads tests/cases/holdread.reads --corner $$corner) || exit 1; \
	  signoff sim benches/blocks/blocks.toml saoff --corner $$corner --samples 20 --at vcm=$$vcm --at prev=0,1 -j 2 \
	    --out build/sense/saoff/$$corner | tee build/sense/saoff/$$corner.txt; \
	done
	touch $@

sense-budget: build/sense/saoff.done $(if $(SENSE_MISMATCH),build/sense/mismatch.done)
	python3 tools/sense_budget.py table --holdread build/sense/holdread/spec/holdread \
	  --reads tests/cases/holdread.reads --saoff build/sense/saoff \
	  $(if $(SENSE_MISMATCH),--mismatch build/sense/mismatch/spec/mismatch) \
	  --corners $(subst $(space),$(comma),$(SENSE_CORNERS)) --output build/sense/table.txt

# ----------------------------------------------------------------------------
# three abutted columns: coupling to the neighbours, build/tile/coupling.txt
# ----------------------------------------------------------------------------
# Magic exits 0 after a script error, so the netlist is the proof of a run.
tile: build/tile/tile.spice benches/post/coupling.py
	python3 benches/post/coupling.py --netlist $< | tee build/tile/coupling.txt

build/tile/tile.spice: build/layout/column.gds layout/tile.tcl
	@mkdir -p build/tile
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl < /dev/null > build/tile/magic.log 2>&1
	@test -s $@ || { tail -20 build/tile/magic.log; echo "tile: Magic wrote no $@"; exit 1; }

# ----------------------------------------------------------------------------
# datasheet curves: doc/plots/*.png and their tables in build/curves/
# ----------------------------------------------------------------------------
# Each sweep leaves a stamp, so that a finished sweep is not run again. The
# sleep sweep is the long one: 15 runs of a few minutes each, two at a time.
# signoff sim also judges the rows at the corners asked for, and exits 1 where
# one reads as unmeasured outside its own corners (array_leakage when cold).
# Its status is only printed, and tools/curves.py requires every run's figure.
# MC is the --out folder of a mismatch run at ss_cold and ff_hot;
# MC_UNFINISHED=1 plots the finished samples of one still going. CURVES picks
# the plots to redraw (make curves CURVES=sleep runs and draws that one only).
CURVE_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_cold
CURVE_TEMPS   := 0,27,70
CURVES        ?= access sleep hold split
MC            ?= build/mc300
MC_UNFINISHED ?=

curves: $(foreach c,$(filter-out split,$(CURVES)),build/curves/$(c).done)
	@python3 -c 'import matplotlib' 2> /dev/null || python3 -m pip install --quiet matplotlib==3.11.2
	python3 tools/curves.py --runs build/curves --only $(CURVES) \
	  $(if $(filter split,$(CURVES)),--mismatch $(MC) $(if $(MC_UNFINISHED),--unfinished)) \
	  --plots doc/plots --tables build/curves

build/curves/access.done: benches/access.sp tests/cases/access.pins.spice | generated
	@mkdir -p build/curves
	signoff sim signoff/iguram.toml access --corner $(CURVE_CORNERS) --at temp=$(CURVE_TEMPS) \
	  --samples 0 -j 2 --out build/curves/access | tee build/curves/access.log; \
	  echo "signoff sim access: exit status $${PIPESTATUS[0]}"
	touch $@

build/curves/sleep.done: benches/sleep.sp tests/cases/sleep.pins.spice | generated
	@mkdir -p build/curves
	signoff sim signoff/iguram.toml sleep --corner $(CURVE_CORNERS) --at temp=$(CURVE_TEMPS) \
	  --samples 0 -j 2 --out build/curves/sleep | tee build/curves/sleep.log; \
	  echo "signoff sim sleep: exit status $${PIPESTATUS[0]}"
	touch $@

build/curves/hold.done: benches/hold.sp benches/post/hold.py | generated
	@mkdir -p build/curves
	signoff sim signoff/iguram.toml hold --corner fs_cold,ss_cold --samples 20 \
	  -j 2 --out build/curves/hold | tee build/curves/hold.log; \
	  echo "signoff sim hold: exit status $${PIPESTATUS[0]}"
	touch $@

# ----------------------------------------------------------------------------
# input setup and hold times: build/setuphold/table.txt
# ----------------------------------------------------------------------------
# Four runs a corner, one an input group, each two searches of at most seven
# transients.
TIMING_CORNERS := ss_cold,ff_hot

tests/cases/setuphold.vec tests/cases/setuphold.reads tests/cases/setuphold.pins.spice &: tools/setuphold.py tools/stimulus.py
	python3 tools/setuphold.py stimulus

setup-hold: tests/cases/setuphold.pins.spice | generated
	@mkdir -p build/setuphold
	set -o pipefail; signoff sim benches/timing/timing.toml setuphold --corner $(TIMING_CORNERS) \
	  --at moved_input=1,2,3,4 -j 2 --out build/setuphold/runs | tee build/setuphold/sim.log
	python3 tools/setuphold.py table build/setuphold/runs/spec/setuphold --corners $(TIMING_CORNERS) \
	  --output build/setuphold/table.txt

# ----------------------------------------------------------------------------
# energy per write and per read by block and by net: build/energy/table.txt
# ----------------------------------------------------------------------------
# One run of the power bench's deck at tt with every net saved.
# The commit is taken before the run, which lasts minutes.
energy: generated
	@mkdir -p build/energy
	@echo "make energy at commit $$(git rev-parse --short HEAD 2> /dev/null || echo unknown)$$(git diff \
	  --quiet HEAD 2> /dev/null || echo ', with uncommitted changes')" > build/energy/commit.txt
	set -o pipefail; signoff sim benches/energy/energy.toml energy --corner tt --out build/energy/runs \
	  | tee build/energy/sim.log
	@cat build/energy/commit.txt build/energy/runs/spec/energy/tt/energy.txt > build/energy/table.txt
	@cat build/energy/table.txt

clean:
	rm -rf build
