# ----------------------------------------------------------------------------
# Makefile: IGURAM build, netlists and sign-off
# ----------------------------------------------------------------------------

SHELL  := /bin/bash
LEAVES := bitcell pdis wlclamp wdrv sa dec timer header iso

NETLISTS := $(foreach c,$(LEAVES),netlist/$(c).spice)

.PHONY: all netlists test clean

all: netlists
	signoff sim signoff/iguram.toml march --corner tt

netlists: $(NETLISTS)

netlist/%.spice: cells/%/%.sch $(wildcard cells/*/*.sch) tools/xnetlist.sh
	@mkdir -p netlist
	tools/xnetlist.sh $< $@

test: netlists
	tools/signoff-all.sh

clean:
	rm -rf build
