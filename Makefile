# ------------------------------------------------------------------------------
# Makefile         build, test and sign-off of the Baures resonator
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
XHOME      := $(abspath $(BUILD))/xhome

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist seq clean

all: netlist seq

# ------------------------------------------------------------------------------
# Leaf cells: xschem schematics to SPICE
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem can exit 1 with no netlist when several start at once, so each run
# gets the in-memory undo store and a HOME that holds a .xschem folder.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(@D) $< > $(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/xschem/$*.log; echo "no netlist for $<"; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer: SystemVerilog to kit cells, then to SPICE
# ------------------------------------------------------------------------------

SEQ := $(BUILD)/seq

seq: $(SEQ)/baures_seq.spice

# abc can hang with a long TMPDIR
$(SEQ)/baures_seq.v: rtl/baures_seq.sv scripts/synth_seq.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQ)/synth.log -c scripts/synth_seq.tcl

$(SEQ)/baures_seq.spice: $(SEQ)/baures_seq.v scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl $< $@

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

.PHONY: test sim check signoff

test:
	tclsh tests/run.tcl

# the whole circuit at the typical corner
sim: all
	signoff sim signoff/baures.toml wakeup --corner tt

signoff: all
	@cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=$$?; \
	done; exit $$status

check: all test signoff

# ------------------------------------------------------------------------------
# Corner crossings and the trim search with node parasitics, outside CI
# ------------------------------------------------------------------------------

.PHONY: crossings tune_parasitic

crossings: all
	tclsh scripts/crossings.tcl crossings

tune_parasitic: all
	tclsh scripts/crossings.tcl tune_parasitic
