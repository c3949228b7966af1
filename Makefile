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

.PHONY: all netlist seq layout extracted clean

all: netlist seq layout extracted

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

# ------------------------------------------------------------------------------
# Amplifier core layout: Magic Tcl to .mag and GDS
# ------------------------------------------------------------------------------

LAYOUT     := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN      := baures_core baures_cmfb baures_bias

layout: $(patsubst %,$(LAYOUT)/%.gds,$(DRAWN))

# The device generators write their cells into the working folder, which the
# drawn cells share. A script paints over a cell that it finds saved, so its
# own cells are removed first.
$(LAYOUT)/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/$*.mag $(LAYOUT)/$*_*.mag
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT)/$*.log; echo "no layout for $*"; exit 1; }

# Magic's extraction, as signoff makes it, with parallel fingers merged into
# nf devices; the configurations simulate these netlists.
MERGED := $(patsubst %,$(BUILD)/merged/%.spice,$(DRAWN))

extracted: $(MERGED)

$(BUILD)/merged/%.spice: $(LAYOUT)/%.gds $(NETLISTS) scripts/merge_fingers.tcl
	@mkdir -p $(@D)
	signoff extract signoff/core.toml $* > $(BUILD)/merged/$*.log 2>&1 || { cat $(BUILD)/merged/$*.log; exit 1; }
	tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/$*.spice $@

# layout picture for the datasheet, committed
doc/baures_core_layout.png: $(LAYOUT)/baures_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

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

# ------------------------------------------------------------------------------
# DAC pattern of the wake-up benches, committed, outside CI
# ------------------------------------------------------------------------------

.PHONY: dac_pattern

# The clock of benches/lib/macro_bench.sp rises every 25 ns from 0, and PD
# falls at 102 ns in benches/lib/wakeup_body.sp, so the first edge comes
# 23 ns after the fall. 88 periods reach past the 2.2 us run.
dac_pattern:
	tclsh scripts/dac_pattern.tcl --frequency 10e6 --period 25e-9 --first-edge 23e-9 \
	    --amplitude 1.0 --length 88 --output benches/lib/dac_pattern.sp

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------------------

.PHONY: plots

PLOTDATA := $(BUILD)/plots
SIMDEPS  := $(NETLISTS) $(MERGED) $(SEQ)/baures_seq.spice signoff/baures.toml \
            $(wildcard spice/*.spice benches/lib/*.sp)
comma    := ,
space    := $(subst ,, )

# The plot of f0 against code comes with the model sweep's table.
plots: doc/baures_core_layout.png doc/baures_loaded_gain.png \
       doc/baures_loop_gain.png doc/baures_wakeup.png model_sweep

# corners and curve files of each bench
PLOT_CORNERS           := tt ss_cold ff_hot_lv ss_cold_rc_low ff_hot_rc_high
PLOT_CORNERS_loaded_ac := $(PLOT_CORNERS)
PLOT_CORNERS_loop      := $(PLOT_CORNERS)
PLOT_CORNERS_wakeup    := tt
PLOT_CURVES_loaded_ac  := loaded_ac
PLOT_CURVES_loop       := loop_b0c16
PLOT_CURVES_wakeup     := wakeup

# The printed figures become gnuplot assignments (gain_10m_db_tt = 34.7). A
# failed measure prints none, which gnuplot refuses as an unknown name.
FIGURES := awk '/^[a-z0-9_]+ [a-z0-9_]+: / { corner = $$2; sub(/:$$/, "", corner); \
    for (i = 3; i <= NF; i++) { split($$i, pair, "="); sub(/,$$/, "", pair[2]); \
    print pair[1] "_" corner " = " pair[2] } }'

# The next signoff sim of a bench empties its run folder, so the curves are
# copied out at once. A missed row still gives its curves, and the datasheet
# says so; any other failure stops the plot.
$(PLOTDATA)/%.log: benches/%.sp $(SIMDEPS)
	@mkdir -p $(@D)
	signoff sim signoff/baures.toml $* -j 2 \
	    --corner $(subst $(space),$(comma),$(PLOT_CORNERS_$*)) > $@.part 2>&1 || \
	    grep -q '^row .* missed' $@.part || { cat $@.part; exit 1; }
	for corner in $(PLOT_CORNERS_$*); do \
	    cp $(BUILD)/signoff/baures.sim.$*/spec/$*/$$corner/$(PLOT_CURVES_$*).dat \
	       $(PLOTDATA)/$(PLOT_CURVES_$*)_$$corner.dat || exit 1; \
	done
	$(FIGURES) $@.part > $(PLOTDATA)/$*_figures.gp
	mv $@.part $@

$(PLOTDATA)/loop_margins.gp: $(PLOTDATA)/loop.log scripts/loop_margins.tcl
	tclsh scripts/loop_margins.tcl \
	    $(foreach corner,$(PLOT_CORNERS_loop),$(corner)=$(PLOTDATA)/loop_b0c16_$(corner).dat) > $@.part
	mv $@.part $@

doc/baures_%.png: doc/plots/%.gp
	gnuplot -e "data='$(PLOTDATA)'; output='$@'; corners='$(PLOT_CORNERS)'" $<

doc/baures_loaded_gain.png: $(PLOTDATA)/loaded_ac.log
doc/baures_loop_gain.png:   $(PLOTDATA)/loop_margins.gp
doc/baures_wakeup.png:      $(PLOTDATA)/wakeup.log

# ------------------------------------------------------------------------------
# Third harmonic against output swing, outside CI
# ------------------------------------------------------------------------------

.PHONY: swing_sweep

swing_sweep: all
	tclsh scripts/swing_sweep.tcl

# drawn by the datasheet plots' pattern rule
doc/baures_swing.png: $(PLOTDATA)/swing_sweep.dat

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow, outside CI's all
# ------------------------------------------------------------------------------

.PHONY: seq_flow

seq_flow:
	tclsh scripts/seq_flow.tcl

# ------------------------------------------------------------------------------
# Model against transistors over both bands and the 32 codes, outside CI
# ------------------------------------------------------------------------------

.PHONY: model_sweep

model_sweep: all
	tclsh scripts/model_sweep.tcl
