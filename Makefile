# ------------------------------------------------------------
# Makefile: netlists, tests, trim and sign-off
# ------------------------------------------------------------

export PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := pl_input pl_gain pl_qctl pl_outbuf pl_fdac pl_qdac pl_bias
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV       := build/venv
PYTHON     := $(VENV)/bin/python3
TRIM_RUN   := build/signoff/pesto_loop.sim.trim
DRAWN      := pl_qctl pl_input pl_gain
GDS        := $(DRAWN:%=build/gds/%.gds)
EXTRACTED  := $(DRAWN:%=build/extracted/%.merged.spice)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The command benches in signoff/pesto_loop.toml call a bare python3, so the
# venv's bin goes first on the PATH that signoff hands down to them.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlist layout extract layout-plots test trim signoff tune-sweep crossings \
        model-sweep model-yield datasheet-curves clean

all: netlist extract

# ------------------------------------------------------------ setup
# pip refuses the distribution's own Python, so the packages go into a venv.
# The stamp is written last and keeps a second run to a no-op.
setup: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir numpy pytest
	touch $@

# ------------------------------------------------------------ netlists
# xschem exits 0 even when it writes nothing, so each netlist is checked
# for its own subckt line.
netlist: $(NETLISTS)

build/xschem/pl_qdac.spice: xschem/pl_qdac_cell.sch xschem/pl_qdac_cell.sym

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no subckt" && rm -f $@ && exit 1)

# ------------------------------------------------------------ layout
# KLayout draws the kit's devices of each cell, one PCell at a time, and
# the cell's Magic script places and wires them. The PCell library writes
# scratch copies of its code under TMPDIR, so each cell gets its own. Magic
# exits 0 after a Tcl error, so the GDS is removed first and must be there
# again.
layout: $(GDS)

.PRECIOUS: build/layout/%/devices.tcl

build/layout/%/devices.tcl: layout/%.devices layout/devices.py
	@mkdir -p build/layout/$*
	TMPDIR=build/layout/$* klayout -zz -rd cell=$* -rd out=build/layout/$* -r layout/devices.py > build/layout/$*/devices.log 2>&1 \
	  || (cat build/layout/$*/devices.log && exit 1)

build/gds/%.gds: layout/%.tcl layout/draw.tcl build/layout/%/devices.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*/magic.log 2>&1
	@test -s $@ || (cat build/layout/$*/magic.log && echo "magic wrote no $@" && exit 1)

# The signed-off netlist of a drawn cell is Magic's extraction with the MOS
# fingers of one device merged by multiplier, which simulates alike in about
# two thirds of the time.
extract: $(EXTRACTED)

build/extracted/%.merged.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml layout/merge_fingers.py | $(VENV)/installed
	rm -f build/extracted/$*.spice
	signoff extract signoff/$*.toml $* -D own_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Plots of the drawn cells for the datasheet, committed with this target.
layout-plots: layout
	for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/plot.py || exit 1; \
	done

# ------------------------------------------------------------ tests
test: setup netlist
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------ main job
# signoff sim exits 1 for a missed row as for a failed bench, so the exit
# status comes from the trim's own logs, which trim/summary.py reads. The
# old run folder goes first, so that no earlier log can stand in.
trim: setup netlist extract
	rm -rf $(TRIM_RUN)
	-signoff sim signoff/pesto_loop.toml trim --corner tt --out $(TRIM_RUN)
	$(PYTHON) trim/summary.py $(TRIM_RUN)/spec

# ------------------------------------------------------------ sign-off
signoff: setup netlist extract
	@for config in $(CONFIGS); do \
	  log=build/signoff_$$(basename $$config .toml).log; start=$$(date +%s); \
	  signoff run $$config | tee $$log; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	done

# ------------------------------------------------------------ tune curve
# Records every frequency code's centre frequency at tt in doc/tune_tt.csv
# and plots it in doc/tune_tt.png.
tune-sweep: setup netlist extract
	signoff sim signoff/pesto_loop.toml tunesweep --corner tt | tee build/tune_sweep.log
	$(PYTHON) benches/tune_record.py build/signoff/pesto_loop.sim.tunesweep/spec/tunesweep/tt/run.log doc/tune_tt.csv
	$(PYTHON) -m pip install -q --no-cache-dir matplotlib
	$(PYTHON) doc/plot_tune.py doc/tune_tt.csv doc/tune_tt.png

# ------------------------------------------------------------ crossings
# Runs the short benches, and the nominal trim, at corners that cross
# process, passives, supply and temperature, and records every printed
# figure in doc/crossings.csv.
crossings: setup netlist extract
	$(PYTHON) benches/crossings.py doc/crossings.csv

# ------------------------------------------------------------ datasheet curves
# Nominal runs at tt, slow and fast for doc/datasheet.rst, three simulations
# at a time, each into its own folder, then one script a curve. signoff sim
# exits 1 for a missed row as for a failed bench, so each script fails on a
# missing or incomplete log itself. Nothing reads the power run, so it keeps
# its exit status.
DATASHEET := build/datasheet
CURVE_SIM := signoff sim signoff/pesto_loop.toml

datasheet-curves: setup netlist extract
	rm -rf $(DATASHEET)
	$(PYTHON) -m pip install -q --no-cache-dir matplotlib
	-$(CURVE_SIM) trim --corner tt,slow,fast --samples 0 -j 3 --out $(DATASHEET)/trim
	-$(CURVE_SIM) p1db --corner tt,slow,fast --samples 0 -j 3 --out $(DATASHEET)/p1db
	-$(CURVE_SIM) tunesweep --corner tt,slow,fast -j 3 --out $(DATASHEET)/tunesweep
	-$(CURVE_SIM) tunesweep --corner tt --at temp=-40,27,85 -j 3 --out $(DATASHEET)/tunesweep_temp
	-$(CURVE_SIM) tunesweep --corner tt --at vdd=1.43,1.5,1.58 -j 3 --out $(DATASHEET)/tunesweep_vdd
	$(PYTHON) doc/curves_tune.py $(DATASHEET)/tunesweep
	$(PYTHON) doc/curves_response.py $(DATASHEET)/trim
	$(PYTHON) doc/curves_compression.py $(DATASHEET)/p1db
	$(PYTHON) doc/curves_drift.py $(DATASHEET)/tunesweep_temp $(DATASHEET)/tunesweep_vdd
	klayout -zz -rd csv=doc/area.csv -r doc/curves_area.py
	$(CURVE_SIM) power --corner tt,slow,fast -j 3 --out $(DATASHEET)/power

# ------------------------------------------------------------ model
# The model bench draws its tables at tt, slow and fast, and the model then
# sweeps every code pair (doc/model_sweep.csv) or trims 1000 seeds a corner
# (doc/model_yield.csv). Both take too long for CI. signoff sim exits 1 for
# a missed row as for a failed bench, so model_record.py checks each
# corner's own output instead.
MODEL_RUN := build/model

$(MODEL_RUN)/tables.done: benches/model_bench.py model/pesto_loop_model.sv $(NETLISTS) $(EXTRACTED)
	rm -rf $(MODEL_RUN)
	-signoff sim signoff/pesto_loop.toml model --corner tt,slow,fast --out $(MODEL_RUN) -j 3
	touch $@

model-sweep: setup $(MODEL_RUN)/tables.done
	$(PYTHON) benches/model_record.py sweep $(MODEL_RUN) doc/model_sweep.csv

model-yield: setup $(MODEL_RUN)/tables.done
	$(PYTHON) benches/model_record.py yield $(MODEL_RUN) doc/model_yield.csv --seeds 1000

clean:
	rm -rf build
