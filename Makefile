# ==============================================================================
# Makefile : PASWO netlists, logic, benches and sign-off
# ==============================================================================
SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
export PDK_ROOT
export PDK   := ihp-sg13g2
PYTHON       ?= python3
PYTHON_EXE   ?= $(PYTHON)
SIGNOFF      ?= signoff
CONFIG       := signoff/paswo.toml

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS     := $(XSCHEM_CELLS:%=build/xschem/%.spice)
RTL          := $(wildcard rtl/*.sv)

CORE_LEAVES  := $(addprefix build/xschem/,$(addsuffix .spice,osc_pair osc_tail bank_unit bank_bias bank_rail))
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists rtl whole crossings mismatch test pytest rtltest signoff tools clean layout lvs-netlist pex layout-png plots model drift \
        schematic-png flow flow-png

all: netlists rtl whole

# A recipe that fails, such as the extraction check, leaves no target behind
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Tool and kit checks
# ------------------------------------------------------------------------------
tools:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || { echo "error: PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit" >&2; exit 1; }
	@for tool in xschem ngspice magic iverilog vvp verilator $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done
	@mkdir -p $(HOME)/.xschem

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------
netlists: tools $(NETLISTS)

# xschem writes a cell's parameter defaults (the symbol's template, less its
# name) on the .subckt line only where the cell is netlisted as a child, so
# they are added here to the cell netlisted as the top level.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc Makefile | tools
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*" >&2; exit 1; }
	@params=$$(sed -n -E 's/^template="name=[^ "]*(.*)"$$/\1/p' xschem/$*.sym); \
	if [ -n "$$params" ]; then sed -i -E "s/^(\.subckt $* .*[^ ]) *$$/\1$$params/" $@; fi

# ------------------------------------------------------------------------------
# Schematic pictures for the datasheet
# ------------------------------------------------------------------------------
# xschem draws a PNG only on an X display, so each export runs under Xvfb
# (Debian package xvfb). The exports run one at a time because xvfb-run -a
# can hand two parallel runs the same display.
SCHEMATIC_PNGS := $(XSCHEM_CELLS:%=doc/schematics/%.png)

.NOTPARALLEL: schematic-png

schematic-png: $(SCHEMATIC_PNGS)

doc/schematics/%.png: xschem/%.sch xschem/%.sym xschem/xschemrc tools/schematic_png.tcl | tools
	@command -v xvfb-run >/dev/null || { echo "error: xvfb-run is not on PATH (Debian package xvfb)" >&2; exit 1; }
	@mkdir -p doc/schematics
	rm -f $@
	timeout 120 xvfb-run -a xschem --rcfile xschem/xschemrc -r --preinit 'set dark_colorscheme 0' \
	  --tcl 'set png_file $(abspath $@)' --script tools/schematic_png.tcl $< </dev/null
	@test -s $@ || { echo "error: xschem wrote no $@" >&2; exit 1; }
	@size=$$(stat -c %s $@); test $$size -lt 102400 || { echo "error: $@ is $$size bytes, over 100 kB" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Core schematic in one file, for LVS of the drawn core
# ------------------------------------------------------------------------------
lvs-netlist: build/osc_core/osc_core.spice

build/osc_core/osc_core.spice: $(CORE_LEAVES) spice/osc_bank.spice spice/osc_core.spice
	@mkdir -p build/osc_core
	{ cat $(CORE_LEAVES) spice/osc_bank.spice; sed -e '/^\.include/d' spice/osc_core.spice; } > $@

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------
layout: build/layout/osc_core.gds lvs-netlist pex

build/layout/osc_core.gds: layout/osc_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl
	@test -s $@ || { echo "error: magic wrote no osc_core.gds" >&2; exit 1; }

# Parallel devices merged, for the benches of the whole circuit
pex: build/pex/osc_core.spice

# The kit's MOS models add estimated fringe and overlap capacitance unless
# pre_layout=0. Magic extracts metal-to-poly coupling but no contact
# sidewalls, so the truth lies between the two, and every device takes the
# bound from the parameter prelayout, 0 unless a bench sets it. The tail and
# the tail source take their schematic names, because the benches probe them.
# Magic writes the tail cell's nets as tail_0.NAME, or as tail_0/NAME while
# the cell holds no label, so the patterns take both.
build/pex/osc_core.spice: build/layout/osc_core.gds layout/extract.tcl tools/check_floating_nets.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1
	sed -i -E -e '/^X.* sg13_lv_(n|p)mos /s/$$/ pre_layout={prelayout}/' \
	  -e '0,/^\.subckt osc_core /s//.param prelayout=0\n&/' \
	  -e 's# tail_0[./]tail3\.S1 # TAIL #g; s# tail_0[./]SOURCE # xtail.source #g' $@
	@grep -q '^\.subckt osc_core LOP LON CODE0' $@ || { echo "error: magic wrote no osc_core netlist in port order" >&2; exit 1; }
	@grep -q ' xtail\.source ' $@ && grep -q ' TAIL ' $@ || { echo "error: the extracted core lacks its tail nets" >&2; exit 1; }
	$(PYTHON) tools/check_floating_nets.py $@

# ------------------------------------------------------------------------------
# Datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
# SOURCE names the run in each picture, for example "sign-off run of commit
# 0123abc", and RUN is its spec folder.
RUN ?= build/signoff/paswo/spec

PLOT_LOGS := $(foreach corner,tt slow fast,$(RUN)/ac/$(corner)/run.log $(RUN)/model/$(corner)/calibration.log \
               $(RUN)/settle/$(corner)/settle_curve.csv)

# The plot scripts need matplotlib, which CI does not install.
plots: $(PLOT_LOGS)
	@test -n "$(SOURCE)" || { echo "error: set SOURCE to the run that made $(RUN)" >&2; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || { echo "error: make plots needs matplotlib (pip install matplotlib)" >&2; exit 1; }
	$(PYTHON) tools/plot_tuning.py --source "$(SOURCE)" -o doc/tuning.png \
	  $(foreach corner,tt slow fast,$(corner)=$(RUN)/ac/$(corner)/run.log)
	$(PYTHON) tools/plot_calibration.py --source "$(SOURCE)" -o doc/calibration.png \
	  $(foreach corner,tt slow fast,$(corner)=$(RUN)/model/$(corner)/calibration.log)
	$(PYTHON) tools/plot_settle.py --source "$(SOURCE)" -o doc/settle.png \
	  $(foreach corner,tt slow fast,$(corner)=$(RUN)/settle/$(corner)/settle_curve.csv)

# A fresh clone has no run to plot, so the logs come from a sign-off run,
# which also writes the default RUN. Another RUN must exist already.
$(PLOT_LOGS) &:
	@test "$(RUN)" = build/signoff/paswo/spec || { echo "error: $(RUN) holds no sign-off run" >&2; exit 1; }
	$(MAKE) signoff

layout-png: doc/osc_core_layout.png

doc/osc_core_layout.png: build/layout/osc_core.gds tools/draw_layout.py
	$(PYTHON_EXE) tools/draw_layout.py $< $@ \
	  --caption "osc_core, 316.9 x 181.6 um, drawn by layout/osc_core.tcl at commit $$(git rev-parse --short HEAD)"

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
rtl: tools
	@$(MAKE) -s -C rtl

rtltest: rtl
	@$(MAKE) -s -C rtl test

# ------------------------------------------------------------------------------
# Logic flow, routed and timed at the slow and fast cell libraries
# ------------------------------------------------------------------------------
flow:
	@$(MAKE) -s --no-print-directory -C flow

flow-png:
	@$(MAKE) -s --no-print-directory -C flow layout

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------
whole: netlists rtl layout
	$(SIGNOFF) sim $(CONFIG) whole --corner tt
	@cat build/signoff/paswo.sim.whole/spec/whole/tt/post.log

# ------------------------------------------------------------------------------
# Model at typical, and drift of frequency between events, outside CI
# ------------------------------------------------------------------------------
model: netlists rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# tran at typical process at the ends of the temperature and supply ranges;
# the centre is the typical corner of any sign-off run
drift: netlists rtl layout
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --at temp=-40,85 --samples 0 -j 2 --out build/drift/temp
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --at vdd=1.08,1.32 --samples 0 -j 2 --out build/drift/vdd

# ------------------------------------------------------------------------------
# Code steps under mismatch at slow and fast, outside CI
# ------------------------------------------------------------------------------
# ac with mismatch samples at both extreme corners, tabled in doc/mismatch.rst
# with every failed run listed. The old run folder is removed first, so a
# sign-off call that never starts cannot leave an earlier run to be tabled.
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS    ?= $(shell nproc)

mismatch: netlists rtl layout
	@rm -rf build/mismatch; status=0; \
	$(SIGNOFF) sim $(CONFIG) ac --corner slow,fast --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
	  --out build/mismatch || status=$$?; \
	$(PYTHON) tools/mismatch_table.py --config $(CONFIG) --run build/mismatch --corners slow,fast \
	  --samples $(MISMATCH_SAMPLES) --out doc/mismatch.rst || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench and the device voltages once at every crossing,
# tabled in doc/crossings.rst whether their rows are met or not.
CROSSINGS := ss_hot,ff_low_hot,ff_high_cold,ss_bcs,ff_wcs

crossings: netlists rtl layout
	@status=0; \
	$(SIGNOFF) sim crossings/paswo_crossings.toml ac startup prescaler tran settle stress \
	  --corner $(CROSSINGS) --samples 0 -j $$(nproc) --out build/crossings || status=$$?; \
	$(PYTHON) tools/crossings_table.py --out doc/crossings.rst || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

test: netlists rtl pytest rtltest signoff

# The configurations run side by side, because the short one (the drawn core)
# fits in the idle cores while the long one runs its planted faults. Each log
# is printed whole once its run ends. The summed run time is the user and
# system CPU time of every process that sign-off waited for, so it is what
# the run costs on any number of cores.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists rtl layout
	@start=$$(date +%s); status=0; pids=(); \
	mkdir -p build/signoff; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  command time -f '%e %U %S' -o build/signoff/$$name.time \
	    $(SIGNOFF) run $$config > build/signoff/$$name.log 2>&1 & \
	  pids+=($$!); \
	done; \
	index=0; cpu=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
	  echo "signoff run $$config"; \
	  cat build/signoff/$$name.log; \
	  seconds=$$(awk 'NF == 3 && $$1 ~ /^[0-9.]+$$/ { printf "%.0f", $$2 + $$3 }' build/signoff/$$name.time); \
	  [ -n "$$seconds" ] || { echo "error: no run time recorded for $$config" >&2; status=1; seconds=0; }; \
	  echo "signoff run time of $$name: $$((seconds / 60)) core-minutes"; \
	  cpu=$$((cpu + seconds)); \
	done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s on $$(nproc) cores, summed run time: $$((cpu / 60)) core-minutes ($$cpu s of CPU)"; \
	exit $$status

clean:
	rm -rf build
