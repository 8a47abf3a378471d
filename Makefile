# sitcrl build and benches

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# the project's own gate symbols live beside the schematics
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
SIGNOFF_CONFIG := signoff/sitcrl.toml
CORNER ?= typical

SCHEMATICS := sitcrl_cell sitcrl_colper sitcrl_rowdec sitcrl_wldrv sitcrl_wlclamp sitcrl_header sitcrl_ctrl \
  sitcrl_ctrl_col
BENCHES := pattern access standby wake retention decode crl_mc
SEQUENCES := pattern access standby wake retention decode
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(SCHEMATICS) sitcrl_col sitcrl_seq)) \
  build/seq/sitcrl_seq_routed.v
STIMULI := $(addprefix build/stim/,$(addsuffix _expect.json,$(SEQUENCES) crl_mc))

.PHONY: all setup netlists stim generated check test signoff clean $(BENCHES)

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
	$(PYTHON) spice/generate_top.py
	$(PYTHON) benches/generate_decks.py
	$(PYTHON) benches/generate_column_decks.py

# xschem netlists; xschem needs its folder under HOME, and finds the project's own symbols
# through the library path that XSCHEM appends
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# the control cells hold the project's gate symbols
CTRL_GATES := $(foreach gate,sitcrl_ctrl_inv sitcrl_ctrl_nand2,xschem/$(gate).sch xschem/$(gate).sym)
build/netlist/sitcrl_ctrl.spice build/netlist/sitcrl_ctrl_col.spice: $(CTRL_GATES)

# the decoder's gates, netlisted inside it
ROWDEC_GATES := sitcrl_rowdec_nand3 sitcrl_rowdec_nand2 sitcrl_rowdec_inv
build/netlist/sitcrl_rowdec.spice: $(foreach gate,$(ROWDEC_GATES),xschem/$(gate).sch xschem/$(gate).sym)

# the drawn unit: its cells, its periphery and the column
build/netlist/sitcrl_col.spice: build/netlist/sitcrl_cell.spice build/netlist/sitcrl_colper.spice spice/sitcrl_col.spice
	cat $^ > $@

# sequencer: the stock flow's routed block, whose final netlist every run simulates and LVS
# compares with its GDS
SEQ_FLOW := build/seq_flow
SEQ_FLOW_SOURCES := rtl/sitcrl_seq.sv flow/seq_flow.sh $(wildcard flow/*.tcl flow/*.mk flow/*.sdc) \
  sitcrl_sim/flow_figures.py

# The flow calls make itself, so this make's flags are kept from it.
build/seq_flow.stamp: $(SEQ_FLOW_SOURCES)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL SEQ_FLOW_OUT=$(abspath $(SEQ_FLOW)) flow/seq_flow.sh run
	@touch $@

build/seq/sitcrl_seq_routed.v: build/seq_flow.stamp
	@mkdir -p build/seq
	cp $(SEQ_FLOW)/results/6_final.v $@

build/layout/sitcrl_seq.gds: build/seq_flow.stamp
	@mkdir -p build/layout
	cp $(SEQ_FLOW)/results/6_final.gds $@

build/netlist/sitcrl_seq.spice: build/seq/sitcrl_seq_routed.v syn/verilog_to_spice.py
	$(PYTHON) syn/verilog_to_spice.py $< $@ --tool "OpenROAD write_verilog, flow/seq_flow.sh" \
	  --kit-spice $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  --liberty $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  --ports "CLK RST_N PD HDR_N CLAMP CLAMP_N READY READY_N"

# word-line loads of the column benches, from signoff's extraction of the drawn column
MOS_PARAMS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib
stim: build/stim/line_loads.inc

build/extracted/sitcrl_col.spice: build/layout/sitcrl_col.gds build/netlist/sitcrl_col.spice signoff/sitcrl_col.toml
	signoff extract signoff/sitcrl_col.toml sitcrl_col

build/stim/line_loads.inc: build/extracted/sitcrl_col.spice sitcrl_sim/line_loads.py
	$(PYTHON) -m sitcrl_sim.line_loads $< $(MOS_PARAMS) $@

# the column's LBE and READY_N loads on the control strip's bench
stim: build/stim/ctrl_loads.inc

build/stim/ctrl_loads.inc: build/extracted/sitcrl_col.spice sitcrl_sim/port_loads.py sitcrl_sim/line_loads.py
	$(PYTHON) -m sitcrl_sim.port_loads $< $(MOS_PARAMS) $@

# bench stimulus
build/stim/%_expect.json: sitcrl_sim/stimulus.py sitcrl_sim/sequences.py sitcrl_sim/column.py signoff/sitcrl.toml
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

# --- layout -----------------------------------------------------------------
# the drawn leaves, each from its Magic Tcl script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: layout
layout: build/layout/sitcrl_col.gds build/layout/sitcrl_header.gds build/layout/sitcrl_wldrv.gds \
  build/layout/sitcrl_wlclamp.gds build/layout/sitcrl_ctrl_col.gds build/layout/sitcrl_ctrl.gds \
  build/layout/sitcrl_seq.gds build/layout/sitcrl_rowdec.gds

# both control cells draw their gates from one script
build/layout/sitcrl_ctrl_col.gds build/layout/sitcrl_ctrl.gds: layout/sitcrl_ctrl_gates.tcl

# every drawn leaf from its own script
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# the pictures, committed beside their generator
.PHONY: picture
picture: layout/sitcrl_col.png layout/sitcrl_header.png layout/sitcrl_ctrl_col.png layout/sitcrl_seq.png \
  layout/sitcrl_rowdec.png layout/sitcrl_floorplan.png

layout/sitcrl_seq.png: build/layout/sitcrl_seq.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ --width 400 --height 300

# the drawn leaves as the floorplan places them, with their areas
layout/sitcrl_floorplan.png: layout/plot_floorplan.py | layout
	$(PYTHON) layout/plot_floorplan.py build/layout $@ --width 900 --height 460

layout/sitcrl_header.png: build/layout/sitcrl_header.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ --width 800 --height 330

layout/sitcrl_ctrl_col.png: build/layout/sitcrl_ctrl_col.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ --width 330 --height 700

layout/sitcrl_rowdec.png: build/layout/sitcrl_rowdec.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ --cell sitcrl_rowdec --turn --width 1200 --height 360

layout/sitcrl_col.png: build/layout/sitcrl_col.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ --turn --width 1400 --height 160
# --- end of layout ------------------------------------------------------------

# --- column benches -----------------------------------------------------------
# outside-CI runs land here unless COLUMN_RUNS names another folder
COLUMN_RUNS ?= build/column-runs
JOBS ?= 2

.PHONY: col_mask keeper crl-mc-crossings column-crossings

# column stimulus beside the macro's
stim: build/stim/col_mask_expect.json

build/stim/col_mask_expect.json: sitcrl_sim/column.py sitcrl_sim/stimulus.py
	$(PYTHON) -m sitcrl_sim.column col_mask build/stim

# one column bench at one corner, while designing: make keeper CORNER=fs
col_mask keeper: all
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

# the 20 crl_mc mismatch samples at sf, -40 C and fs, 125 C; every run is made, failures too
crl-mc-crossings: all
	@status=0; \
	for crossing in sf:-40 fs:125; do \
	  corner=$${crossing%%:*} temp=$${crossing#*:}; \
	  signoff sim $(SIGNOFF_CONFIG) crl_mc --corner $$corner --at temp=$$temp --samples 20 -j $(JOBS) \
	    --out $(COLUMN_RUNS)/crl_mc_$${corner}_$${temp} || status=1; \
	done; exit $$status

# the column's shortest benches at the crossings of the ranges: slow cold, fast hot at 1.08 V,
# sf and fs at both ends of the temperature range
column-crossings: all
	@status=0; \
	for bench in col_mask keeper; do \
	  for crossing in slow:temp=-40 fast:vdd=1.08 sf:temp=-40 sf:temp=125 fs:temp=-40 fs:temp=125; do \
	    corner=$${crossing%%:*} at=$${crossing#*:}; \
	    signoff sim $(SIGNOFF_CONFIG) $$bench --corner $$corner --at $$at -j 1 \
	      --out $(COLUMN_RUNS)/$${bench}_$${corner}_$$(echo $$at | tr '=.' '__') || status=1; \
	  done; \
	done; exit $$status
# --- end of column benches ----------------------------------------------------

# --- datasheet plots ----------------------------------------------------------
# The PNGs are committed beside their generator; each rule reruns its bench.
PLOT_RUNS ?= build/plot-runs

.PHONY: plots
plots: doc/column_slow.png doc/wake_typical.png doc/model_temperature.png

doc/column_slow.png: sitcrl_sim/plots.py | all layout
	signoff sim $(SIGNOFF_CONFIG) col_mask --corner slow --out $(PLOT_RUNS)/col_mask_slow
	$(PYTHON) -m sitcrl_sim.plots column $(PLOT_RUNS)/col_mask_slow/spec/col_mask/slow/col_mask.txt $@ \
	  --corner "slow, -40 C"

doc/wake_typical.png: sitcrl_sim/plots.py | all layout
	signoff sim $(SIGNOFF_CONFIG) wake --corner typical --out $(PLOT_RUNS)/wake_typical
	$(PYTHON) -m sitcrl_sim.plots wake $(PLOT_RUNS)/wake_typical/spec/wake/typical/wake.txt $@ \
	  --corner "typical, 27 C"

doc/model_temperature.png: sitcrl_sim/plots.py model/params/typical.txt model/params/slow.txt model/params/fast.txt
	for corner in typical slow fast; do $(MAKE) --no-print-directory model-sweep CORNER=$$corner || exit 1; done
	$(PYTHON) -m sitcrl_sim.plots model build/model $@ --corner "parameters fitted at each corner"
# --- end of datasheet plots ---------------------------------------------------

# --- sequencer logic bench ----------------------------------------------------
.PHONY: seq-bench

# the sequencer's Icarus bench outside signoff; a failure count above 0 fails the target
seq-bench: build/seq/sitcrl_seq_routed.v
	tests/seq/run_seq_bench.sh build/seq_bench
	@grep -qx 'failures = 0' build/seq_bench/seq_bench.log || { echo "seq-bench: the bench counted failures"; exit 1; }

# --- end of sequencer logic bench ---------------------------------------------

# --- sequencer flow -----------------------------------------------------------
# the sequencer through the stock OpenROAD flow, routed, timed at slow and fast
.PHONY: seq-flow
seq-flow: build/seq_flow.stamp
	flow/seq_flow.sh report
# --- end of sequencer flow ----------------------------------------------------

# --- real-number model --------------------------------------------------------
# model/params/CORNER.txt are generated: the model_access bench fits them at its corner
MODEL_CORNERS := typical slow fast
MODEL_RUNS ?= build/model-runs

.PHONY: model-params model-sim model-sweep

model-params: all
	@mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(SIGNOFF_CONFIG) model_access --corner $$corner --out $(MODEL_RUNS)/$$corner || exit 1; \
	  cp $(MODEL_RUNS)/$$corner/spec/model_access/$$corner/model_params.txt model/params/$$corner.txt; \
	done

# the model's testbench on the committed parameters, at the corner's own temperature
build/model/tb_sitcrl.vvp: model/sitcrl.sv model/tb_sitcrl.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

model-sim: build/model/tb_sitcrl.vvp
	vvp -n $< +params=model/params/$(CORNER).txt \
	  +temp=$$(awk '$$1 == "corner_temp_c" {print $$2}' model/params/$(CORNER).txt)

# access and leakage over temperature from the model, for the datasheet
model-sweep: build/model/tb_sitcrl.vvp
	vvp -n $< +params=model/params/$(CORNER).txt +temp=27 +sweep > build/model/sweep_$(CORNER).log
	awk '$$1 == "model_sweep" {$$1 = ""; sub(/^ /, ""); print}' build/model/sweep_$(CORNER).log \
	  > build/model/sweep_$(CORNER).txt
	@echo "wrote build/model/sweep_$(CORNER).txt"
# --- end of real-number model ---------------------------------------------------

# --- sequencer power-up without reset (outside CI) -------------------------------
# the kit-cell netlist from the code ready_q = 1, header_on = 0 at typical; the figures go
# to the design notes
SEQ_POWERUP_RUN ?= build/seq-powerup
NGSPICE_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: seq-powerup
seq-powerup: build/netlist/sitcrl_seq.spice
	@mkdir -p $(SEQ_POWERUP_RUN)
	printf 'set ngbehavior=hsa\nosdi $(NGSPICE_MODELS)/osdi/psp103.osdi\nsetcs sourcepath = ( $(NGSPICE_MODELS)/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )\n' > $(SEQ_POWERUP_RUN)/.spiceinit
	sed -e 's|$$ROOT|$(CURDIR)|g' -e 's|$$RUN_DIR|$(abspath $(SEQ_POWERUP_RUN))|g' benches/seq_powerup.sp > $(SEQ_POWERUP_RUN)/seq_powerup.sp
	cd $(SEQ_POWERUP_RUN) && OMP_NUM_THREADS=1 ngspice -b seq_powerup.sp > seq_powerup.log 2>&1 || { tail -20 seq_powerup.log; exit 1; }
	@grep -E '^(ready_q_before|header_on_before|clamp_min_before|ready_max_before|hdr_n_fall|clamp_fall|ready_rise|ready_max_early) +=' $(SEQ_POWERUP_RUN)/seq_powerup.log | sort -u
# --- end of sequencer power-up --------------------------------------------------
