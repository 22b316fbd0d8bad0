# ----------------------------------------------------------------------------
# Makefile: build, trim and check the Digwake clock macro
# ----------------------------------------------------------------------------

PDK       ?= sky130A
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELL_LIB  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# kit files, checked before anything is built
KIT_FILES := $(XSCHEMRC) $(MAGICRC) $(CELL_LIB) $(CELL_SPICE)
$(foreach file,$(KIT_FILES),$(if $(wildcard $(file)),,$(error kit file $(file) is missing: PDK_ROOT must point at the process kits)))
LEAVES    := ptat ctat dac regulator ring shifter
CONFIGS   := $(wildcard signoff/*.toml)
SIGNOFF   := signoff/digwake.toml
JOBS      ?= $(shell nproc)

export TMPDIR := /tmp

.PHONY: all build netlist gate layout picture check trim wake sweeps crossings seeds signoff clean

all: build

build: netlist gate layout

# ---------------------------------------------------------------- leaf netlists
netlist: $(LEAVES:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	@mkdir -p build/netlist $(HOME)/.xschem
	tclsh scripts/netlist.tcl $< build/netlist $(XSCHEMRC)

# ---------------------------------------------------------------- drawn core
# The core's layout, and the netlists it is compared with: core.spice, dac
# and ring without their estimated wire loads
DRAWN := $(addprefix build/netlist/drawn/,core.spice dac.spice ring.spice)

layout: build/layout/core.gds $(DRAWN)

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log

# The committed picture of the layout, for the documents
picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds doc/core_layout.py
	$(PYTHON_EXE) doc/core_layout.py $< $@

build/netlist/drawn/core.spice: spice/core.spice scripts/unloaded.tcl
	tclsh scripts/unloaded.tcl $< $@

build/netlist/drawn/%.spice: build/netlist/%.spice scripts/unloaded.tcl
	tclsh scripts/unloaded.tcl $< $@

# ---------------------------------------------------------------- wake-up gate
gate: build/gate/wake_gate.spice

build/gate/cells.lib: $(CELL_LIB)
	@mkdir -p build/gate
	cp $< $@

build/gate/wake_gate.v: rtl/wake_gate.sv syn/wake_gate.ys build/gate/cells.lib
	yosys -q -s syn/wake_gate.ys -l build/gate/yosys.log

build/gate/wake_gate.spice: build/gate/wake_gate.v scripts/gate_spice.tcl
	tclsh scripts/gate_spice.tcl $< $(CELL_SPICE) $@ "en porb clkr clk run runb"

# ---------------------------------------------------------------- runs
check:
	tclsh tests/run.tcl

trim: build
	signoff sim -j $(JOBS) $(SIGNOFF) trim --corner tt

wake: build
	tclsh scripts/main_job.tcl

# Block and study benches at the three corners, one after another
SWEEPS  := ring ctat regulator_line shifter startup
CORNERS := tt ss_cold ff_hot

sweeps: build
	@for bench in $(SWEEPS); do for corner in $(CORNERS); do \
	    signoff sim -j $(JOBS) $(SIGNOFF) $$bench --corner $$corner --samples 0 || exit 1; \
	done; done

# Each block's shortest bench and the trim bench at slow and cold and at the
# crossings, recorded in doc/crossings.rst even where a bench misses a row
CROSSING_BENCHES := ring ctat regulator_line regulator_loop shifter startup dac trim
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high

crossings: build
	-@for bench in $(CROSSING_BENCHES); do \
	    signoff sim -j $(JOBS) studies/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0; \
	done
	tclsh scripts/record.tcl doc/crossings.rst "Digwake at the crossings" crossings $(CROSSING_BENCHES)

# The trim bench at tt for 20 mismatch seeds that the sign-off does not use,
# recorded in doc/fresh_seeds.rst, failures included
SEED := 1001

seeds: build
	-signoff sim -j $(JOBS) $(SIGNOFF) trim --corner tt --seed $(SEED) --samples 20
	tclsh scripts/record.tcl --runs doc/fresh_seeds.rst "Digwake trimmed at 20 fresh seeds" \
	    digwake trim trim_code freq_code freq_mhz drift_pct supply_pct start_check_pct

signoff: build
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
