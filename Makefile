# ----------------------------------------------------------------------------
# Makefile: build, trim and check the Digwake clock macro
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must point at the process kits)
endif

PDK       ?= sky130A
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELL_LIB  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LEAVES    := ptat ctat dac regulator ring shifter
CONFIGS   := $(wildcard signoff/*.toml)
SIGNOFF   := signoff/digwake.toml

export TMPDIR := /tmp

.PHONY: all build netlist gate check trim wake sweeps signoff clean

all: build

build: netlist gate

# ---------------------------------------------------------------- leaf netlists
netlist: $(LEAVES:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch >/dev/null
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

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
	signoff sim $(SIGNOFF) trim --corner tt

wake: build
	signoff sim $(SIGNOFF) wakeup --corner tt

# Block and study benches at the three corners, one after another
SWEEPS  := ring ctat regulator_line shifter startup
CORNERS := tt ss_cold ff_hot

sweeps: build
	@for bench in $(SWEEPS); do for corner in $(CORNERS); do \
	    signoff sim $(SIGNOFF) $$bench --corner $$corner --samples 0 || exit 1; \
	done; done

signoff: build
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
