# ==============================================================================
# Makefile : OpenROAD flow and sign-off figures of paswo_cal
# ==============================================================================
# Paths are relative to flow/, so a clone builds into its own tree.
SHELL      := /bin/bash
ROOT       := $(abspath ..)
WORK       := $(ROOT)/build/flow
FLOW_HOME  ?= /opt/orfs/flow
OPENROAD   ?= openroad
PYTHON_EXE ?= python3
NUM_CORES  := 1

RUN        := ihp-sg13g2/paswo_cal/base
RESULTS    := $(WORK)/results/$(RUN)
REPORTS    := $(WORK)/reports/$(RUN)
LOGS       := $(WORK)/logs/$(RUN)
PNG        := $(ROOT)/doc/paswo_cal_layout.png

# Yosys's abc hangs when TMPDIR is long
export TMPDIR := /tmp
export FLOW_HOME PYTHON_EXE

ORFS := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
          DESIGN_CONFIG=$(CURDIR)/config.mk WORK_HOME=$(WORK) NUM_CORES=$(NUM_CORES)

.PHONY: all flow report layout clean

all: flow report

# ------------------------------------------------------------------------------
# Flow, always from synthesis
# ------------------------------------------------------------------------------
flow:
	@test -f $(FLOW_HOME)/Makefile || { echo "error: no ORFS at FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@for tool in $(OPENROAD) yosys klayout; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done
	@rm -rf $(addprefix $(WORK)/,logs objects reports results flow.log run.txt)
	@mkdir -p $(WORK)
	@commit=$$(git -C $(ROOT) rev-parse --short HEAD 2>/dev/null || echo unknown); \
	  [ -z "$$(git -C $(ROOT) status --porcelain -- rtl flow 2>/dev/null)" ] || commit="$$commit with local changes"; \
	  echo "commit $$commit, $$(date -u +%Y-%m-%d)" > $(WORK)/run.txt
	@start=$$(date +%s); \
	  ( cd $(WORK) && $(ORFS) ) > $(WORK)/flow.log 2>&1 || { \
	    tail -n 40 $(WORK)/flow.log >&2; echo "error: the flow failed, see $(WORK)/flow.log" >&2; exit 1; }; \
	  echo "paswo_cal flow of $$(cat $(WORK)/run.txt): $$(( $$(date +%s) - start )) s with NUM_CORES $(NUM_CORES)"

# ------------------------------------------------------------------------------
# Figures, one corner per session
# ------------------------------------------------------------------------------
report:
	@for corner in slow fast; do \
	  log=$(REPORTS)/paswo_$$corner.log; \
	  PASWO_CORNER=$$corner PASWO_RESULTS=$(RESULTS) PASWO_REPORTS=$(REPORTS) PASWO_LOGS=$(LOGS) \
	    $(OPENROAD) -exit -no_init -threads 1 report.tcl > $$log 2>&1 || { \
	      cat $$log >&2; echo "error: report.tcl failed at $$corner" >&2; exit 1; }; \
	  grep -E '^[a-z_]+ = -?[0-9.]+$$' $$log || { \
	    cat $$log >&2; echo "error: report.tcl printed no figure at $$corner" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Layout picture for the datasheet
# ------------------------------------------------------------------------------
layout: $(RESULTS)/6_final.gds
	$(PYTHON_EXE) $(ROOT)/tools/draw_layout.py $< $(PNG) --width 640 --height 690 \
	  --caption "paswo_cal, ORFS on ihp-sg13g2, flow run of $$(cat $(WORK)/run.txt)"
	@size=$$(stat -c %s $(PNG)); [ $$size -le 153600 ] || { echo "error: $(PNG) is $$size bytes, over 150 kB" >&2; exit 1; }
	@echo "$(PNG) drawn from the flow run of $$(cat $(WORK)/run.txt)"

$(RESULTS)/6_final.gds:
	@$(MAKE) --no-print-directory flow

clean:
	rm -rf $(WORK)
