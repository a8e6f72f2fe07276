# ----------------------------------------------------------------------------
# Makefile: IGURAM netlists, sequencer, stimuli and sign-off
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
LEAVES  := bitcell pdis wlclamp wdrv sa dec timer header iso iso_and2 iso_nand2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCENARIOS := march access retention shortpd wake sleep power mismatch holdread

NETLISTS := $(foreach c,$(LEAVES),netlist/$(c).spice)
STIMULI  := $(foreach s,$(SCENARIOS),tests/cases/$(s).vec)

export TMPDIR := /tmp

.PHONY: all netlists seq stimuli generated unit test blocks clean

# ----------------------------------------------------------------------------
# build and the main job
# ----------------------------------------------------------------------------
all: generated
	signoff sim signoff/iguram.toml march --corner tt

generated: netlists seq stimuli

netlists: $(NETLISTS)

# a leaf's netlist also holds the sub-schematics it places, so any .sch counts
define leaf_rule
netlist/$(1).spice: cells/$(1)/$(1).sch $(wildcard cells/*/*.sch) tools/xnetlist.sh
	@mkdir -p netlist
	tools/xnetlist.sh $$< $$@
endef
$(foreach c,$(LEAVES),$(eval $(call leaf_rule,$(c))))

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

# Block benches outside sign-off; each run's figures land in build/blocks/.
blocks: generated
	@mkdir -p build/blocks
	for bench in seq header iso; do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner tt,ss_cold,ff_hot -j 2 \
	    --out build/blocks/$$bench | tee build/blocks/$$bench.txt; \
	done
	signoff sim benches/blocks/blocks.toml saoff --corner ss_cold,ff_hot --samples 20 -j 2 \
	  --out build/blocks/saoff | tee build/blocks/saoff.txt

clean:
	rm -rf build
