PYTHON ?= python3
BENCHES := ac noise eye function offset loop startup replica range psrr input_range budget model
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff pattern table layout layout-png views extracted model wander plots supply-before crossed crossed-frontend crossed-channel $(addprefix sim-,$(BENCHES))

all: sim

# every bench at one corner, then the table of results
sim: $(addprefix sim-,$(BENCHES))
	@$(MAKE) --no-print-directory table

$(addprefix sim-,$(BENCHES)): sim-%: layout
	signoff sim signoff/frontend.toml $* --corner $(CORNER) --samples 0

sim-model: model

table:
	@for bench in $(BENCHES); do \
	  table=build/signoff/frontend.sim.$$bench/spec/table.md; \
	  if [ -f $$table ]; then cat $$table; else echo "$$bench: no table ($$table)"; exit 1; fi; \
	done

test: model pytest layout views extracted signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration joins one pool, longest first, each into its own log, and a
# configuration with faults runs in a copy of the project with its build
# (scripts/signoff_run.sh). signoff runs a configuration's corners, benches and fault
# copies side by side on as many cores as -j gives it, so the cores of the runs in the
# pool add up to the machine's 8, to use it without oversubscribing it. In .ci/run on
# beabf2c the channel took about two thirds of the CPU time and kept eight simulations
# busy for 13 of its 20 minutes, so it gets six cores and the others pass one after
# another through the remaining two. The logs are printed in order, and the target
# fails if any run does.
SIGNOFF_JOBS ?= 2
SIGNOFF_CORES ?= 2
CHANNEL_CORES ?= 6
LONGEST := channel frontend frontend_top s2d bias
POOL := $(foreach name,$(LONGEST),$(filter signoff/$(name).toml,$(CONFIGS))) \
  $(filter-out $(patsubst %,signoff/%.toml,$(LONGEST)),$(CONFIGS))
POOL_CORES := $(foreach config,$(POOL),$(config) \
  $(if $(filter signoff/channel.toml,$(config)),$(CHANNEL_CORES),$(SIGNOFF_CORES)))

signoff:
	@echo "open items (signoff/pending):"; cat signoff/pending
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs
	@printf '%s %s\n' $(POOL_CORES) | xargs -P $(SIGNOFF_JOBS) -L 1 \
	  scripts/signoff_run.sh $(CURDIR)/build/signoff-logs || true
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  [ "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

# drawn cells, one KLayout script a cell
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := $(filter-out lef,$(basename $(notdir $(wildcard layout/*.py))))

layout: $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUTS)))

# The kit's PCell library writes its preprocessed modules to the temporary
# folder and deletes them, so each run gets its own to let builds run together.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -r $< -rd output=$@; status=$$?; rm -rf $$scratch; exit $$status

# the top levels place the drawn cells from their own GDS
FRONTEND_CELLS := tia tia_replica supply_filter lowpass dcoc_ota dcoc_sink bias s2d
LDO_CELLS := ldo_amp ldo_pass ldo_decap ldo_divider ldo_hold
STAGE_CELLS := gmzt_gm gmzt_zt gmzt_loop gmzt_replica gmzt_bias gmzt_rail
build/gds/frontend.gds: $(addprefix build/gds/,$(addsuffix .gds,$(FRONTEND_CELLS)))
build/gds/channel.gds: $(addprefix build/gds/,$(addsuffix .gds,frontend $(LDO_CELLS) $(STAGE_CELLS)))

# the integrator's abstracts of the top cells, never committed
views: build/lef/frontend.lef build/lef/channel.lef

build/lef/%.lef: build/gds/%.gds layout/lef.py views/%.v
	@mkdir -p build/lef
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -r layout/lef.py -rd gds=$< -rd cell=$* -rd verilog=views/$*.v -rd lef=$@; status=$$?; rm -rf $$scratch; exit $$status

# the front end's and the channel's extractions by Magic with their parallel fingers
# joined, which the configurations simulate in place of one instance a finger
extracted: build/extracted/frontend_joined.spice build/extracted/channel_joined.spice

build/extracted/%_joined.spice: build/gds/%.gds extraction/%.toml scripts/join_fingers.py
	signoff extract extraction/$*.toml $*
	$(PYTHON) scripts/join_fingers.py build/extracted/$*.spice $@

# regenerates the committed layout pictures
layout-png: layout
	@for cell in $(LAYOUTS); do \
	  $(KLAYOUT) -r scripts/layout_png.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

# regenerates the committed PRBS7 source
pattern:
	$(PYTHON) -m kimtia.prbs benches/prbs7_data.inc

# verilog-a models of the front end and the channel, compiled by openvaf
model: build/model/frontend.osdi build/model/channel.osdi

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# datasheet curves from the last run of signoff/frontend.toml, with the supply curves of
# the front end before its local supplies from supply-before
plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff doc build/before/build/signoff/frontend.sim.psrr/spec

# the psrr testbench at every corner on the last commit with the tia on VDD directly
SUPPLY_BEFORE := 4f9b032
supply-before:
	rm -rf build/before && mkdir -p build/before
	git archive $(SUPPLY_BEFORE) | tar -x -C build/before
	$(MAKE) -C build/before layout
	cd build/before && corners=$$($(PYTHON) -c "from kimtia import config; print(','.join(config.corner_names('signoff/frontend.toml')))") && \
	  signoff sim signoff/frontend.toml psrr --corner $$corners --samples 0

# long prbs31 records through the models at every corner, written to doc/wander.rst
# and doc/wander_channel.rst
wander: model
	$(PYTHON) -m kimtia.wander
	$(PYTHON) -m kimtia.wander --design channel

# the block testbenches at the crossed corners of corners/crossed.toml, with 30 mismatch
# seeds for the offset, and every bench that a channel row names at the crossings of
# corners/crossed_channel.toml, with the samples that its rows ask for, all outside CI;
# doc/crossed.rst and doc/crossed_channel.rst name the commit each ran on. signoff sim exits non-zero when a row is
# missed, so the runs go on and the table marks each miss; the table writer fails where
# a run left no figure.
CROSSED_BENCHES := ac noise eye function offset loop startup replica range

crossed: crossed-frontend crossed-channel

crossed-frontend: layout extracted model
	@corners=$$($(PYTHON) scripts/crossed_table.py --corners) || exit 1; \
	for bench in $(CROSSED_BENCHES); do \
	  samples=0; [ $$bench = offset ] && samples=30; \
	  signoff sim corners/crossed.toml $$bench --corner $$corners --samples $$samples || \
	    echo "crossed: $$bench missed a row or failed a run"; \
	done
	$(PYTHON) scripts/crossed_table.py --part frontend --commit $$(git rev-parse --short HEAD)

crossed-channel: layout extracted model
	@corners=$$($(PYTHON) scripts/crossed_table.py --channel-corners) || exit 1; \
	benches=$$($(PYTHON) scripts/crossed_table.py --channel-benches) || exit 1; \
	set -- $$benches; \
	while [ $$# -gt 1 ]; do \
	  bench=$$1; samples=$$2; shift 2; \
	  signoff sim corners/crossed_channel.toml $$bench --corner $$corners --samples $$samples || \
	    echo "crossed: $$bench missed a row or failed a run"; \
	done
	$(PYTHON) scripts/crossed_table.py --part channel --commit $$(git rev-parse --short HEAD)
