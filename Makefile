# sitcrl build and benches

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
SIGNOFF_CONFIG := signoff/sitcrl.toml
CORNER ?= typical

SCHEMATICS := sitcrl_cell sitcrl_colper sitcrl_rowdec sitcrl_wldrv sitcrl_wlclamp sitcrl_header sitcrl_ctrl
GENERATED_SCH := sitcrl_rowdec sitcrl_wldrv sitcrl_wlclamp sitcrl_header sitcrl_ctrl
BENCHES := pattern access standby wake retention decode crl_mc
SEQUENCES := pattern access standby wake retention decode
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(SCHEMATICS) sitcrl_col sitcrl_seq))
STIMULI := $(addprefix build/stim/,$(addsuffix _expect.json,$(SEQUENCES) crl_mc))

.PHONY: all setup netlists stim generated check test signoff clean fault-wwlb $(BENCHES)

all: setup netlists stim

# Python packages from the registry, once per requirements change
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

stim: $(STIMULI)

# schematics typed out by their writers
generated:
	$(PYTHON) xschem/generate.py
	$(PYTHON) spice/generate_top.py
	$(PYTHON) benches/generate_decks.py
	$(PYTHON) benches/generate_column_decks.py

# xschem netlists; xschem needs its folder under HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# the drawn unit: its cells, its periphery and the column
build/netlist/sitcrl_col.spice: build/netlist/sitcrl_cell.spice build/netlist/sitcrl_colper.spice spice/sitcrl_col.spice
	cat $^ > $@

# sequencer from RTL through Yosys to kit cells
build/netlist/sitcrl_seq.spice: rtl/sitcrl_seq.sv syn/sitcrl_seq.ys syn/verilog_to_spice.py
	TMPDIR=/tmp yosys -q -s syn/sitcrl_seq.ys
	$(PYTHON) syn/verilog_to_spice.py build/seq/sitcrl_seq.v $@ \
	  --kit-spice $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  --liberty build/seq/sg13g2_stdcell_typ.lib --ports "CLK RST_N PD HDR_N CLAMP CLAMP_N READY READY_N"

# bench stimulus
build/stim/%_expect.json: sitcrl_sim/stimulus.py sitcrl_sim/sequences.py sitcrl_sim/column.py
	$(PYTHON) -m sitcrl_sim.stimulus $* build/stim

test: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing: make pattern CORNER=slow
$(BENCHES): all
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

# every configuration in signoff/, the included limits aside
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build

# planted faults run outside CI, results recorded in doc/design_notes.md
fault-wwlb:
	tests/faults/run_fault.sh tests/faults/wwlb_high.patch crl_mc slow open_ns 3.0
