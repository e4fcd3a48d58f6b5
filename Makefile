# datpipe build and checks

PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := dp_sample_switch dp_cell dp_feedback_cap dp_clock_buffer dp_amp dp_reset_switch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists controller flow layout test check channel signoff crossings records record-triggers simulation-time datasheet-plots datasheet clean

all: netlists controller layout

# LEAF NETLISTS
# xschem writes the top cell with its .subckt lines commented out, so they are restored here.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# POINTER CONTROLLER
controller: build/controller/dp_controller_cosim.vvp

# The clock gates are the kit's sg13g2_lgcp_1, simulated from the kit's own models. The root is
# named, since every kit cell that the controller does not use would be a root of its own.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

build/controller/dp_controller_cosim.vvp: rtl/dp_controller.sv rtl/dp_controller_cosim.sv
	@mkdir -p build/controller
	iverilog -g2012 -s dp_controller_cosim -o $@ rtl/dp_controller_cosim.sv rtl/dp_controller.sv $(KIT_MODELS)

# The controller through the stock ORFS flow, timed at the slow and fast corners.
flow:
	$(PYTHON) flow/run.py

# ARRAY LAYOUT
# Magic goes on after a Tcl error in batch mode, so the GDS is removed first and checked after.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)
ARRAY_LEAVES := dp_cell dp_sample_switch dp_feedback_cap dp_clock_buffer

layout: build/layout/dp_array.gds build/schematic/dp_array.spice

build/layout/dp_array.gds: layout/dp_array.tcl layout/add_extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dp_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $@

build/schematic/dp_array.spice: spice/dp_array.spice $(ARRAY_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/schematic
	cat $^ > $@

doc/dp_array_layout.png: build/layout/dp_array.gds layout/dp_array_png.py
	$(PYTHON) layout/dp_array_png.py $< $@

# DATASHEET PLOTS
# Drawn from the bench runs of the last sign-off, so make signoff must have run first.
RUNS ?= build/signoff/datpipe

datasheet-plots:
	$(PYTHON) -m datpipe.plots $(RUNS) doc/plots

# DATASHEET
# Written from the last sign-off of both configurations and named by the commit it ran on.
COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet: datasheet-plots records
	$(PYTHON) -m datpipe.datasheet build/signoff $(COMMIT) doc/datasheet.md

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

channel: all
	signoff sim signoff/datpipe.toml channel --corner typical
	cat build/signoff/datpipe.sim.channel/spec/channel/typical/post.log
	$(PYTHON) -m datpipe.plot_channel build/signoff/datpipe.sim.channel/spec/channel/typical doc/channel_typical.png

signoff: all
	signoff run signoff/datpipe.toml

# CROSSING RUNS
# Each block's shortest bench at the corners the specification's ranges allow beyond the four
# locked ones, and the matching samples at the two hot corners. Outside CI; the record is
# doc/crossings.rst.
CROSSING_CORNERS := ff_low_hot,ff_high_cold,sf,fs,tt_wcs,tt_bcs
JOBS ?= $(shell nproc)

crossings: all
	-signoff sim crossings/datpipe.toml stability noise write settle memory --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/blocks | tee build/crossings.blocks.log
	-signoff sim crossings/datpipe.toml matching --corner slow_hot,fast_hot --samples 8 -j $(JOBS) --out build/crossings/matching | tee build/crossings.matching.log
	$(PYTHON) -m datpipe.crossings build doc/crossings.rst

# MODEL RECORDS
# Full-range linearity and the noise spread on the real-number model, with the parameters that
# the model bench of the last sign-off characterised. Outside CI; the record is doc/records/model.rst.
MODEL_RUN ?= build/signoff/datpipe/spec/model/typical

records:
	@mkdir -p doc/records
	$(PYTHON) -m datpipe.records $(MODEL_RUN)/parameters.txt doc/records/model.rst

# Sum of the run times of the last sign-off, from the start and end of each deck's or command bench's log.
# A planted fault's own run.log spans the bench runs inside it, so it is left out. The sum is set
# against three hours, which keeps CI near 90 minutes on a 2-core machine (design review, third
# round, R13); it is printed, and does not fail the build.
simulation-time:
	@$(PYTHON) -c 'import pathlib; BUDGET = 10800; logs = [log for name in ("run.log", "command.log") for log in pathlib.Path("build/signoff").rglob(name) \
	if log.parent.parent.name != "faults"]; \
	total = sum(log.stat().st_mtime - log.with_suffix(".log.cmd").stat().st_mtime for log in logs); \
	print("summed simulation time: %.0f s in %d runs, %s the budget of %d s" % (total, len(logs), "within" if total <= BUDGET else "OVER", BUDGET))'

# TRIGGER RECORD
# 100,000 crossings of random triggers through the controller and the model in Verilator, every
# read checked. Outside CI; the record is doc/records/triggers.rst.
record-triggers:
	$(PYTHON) -m datpipe.logic --record doc/records/triggers.rst

clean:
	rm -rf build

# The test command of the README.
check: all
	$(PYTHON) -m pytest -q tests
	cat signoff/pending
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done
