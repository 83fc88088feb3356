# ==============================================================================
# Makefile : paswo_cal compile, lint, tests and co-simulation build
# ==============================================================================
# Paths are relative to rtl/, so a copied project builds into its own tree.
ROOT      := ..
BUILD     := $(ROOT)/build/rtl
COSIM     := $(ROOT)/build/cosim
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
IVFLAGS   := -g2012 -Wall

RTL       := paswo_cal.sv
MODEL     := paswo_osc_model.sv
WRAPPER   := $(ROOT)/benches/cosim/paswo_cal_whole.sv
LOGIC_LOG := $(BUILD)/logic.log

.PHONY: all lint cosim test reset logic clean

all: $(BUILD)/paswo_cal.vvp lint cosim

# ------------------------------------------------------------------------------
# Compile and lint
# ------------------------------------------------------------------------------
$(BUILD)/paswo_cal.vvp: $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s paswo_cal -o $@ $(RTL)

lint: $(BUILD)/lint.ok

$(BUILD)/lint.ok: $(RTL)
	@mkdir -p $(BUILD)
	$(VERILATOR) --lint-only -Wall $(RTL)
	@touch $@

# ------------------------------------------------------------------------------
# Co-simulation image for d_cosim (simulation="ivlng")
# ------------------------------------------------------------------------------
cosim: $(COSIM)/paswo_cal_whole.vvp

$(COSIM)/paswo_cal_whole.vvp: $(RTL) $(WRAPPER)
	@mkdir -p $(COSIM)
	$(IVERILOG) $(IVFLAGS) -s paswo_cal_whole -o $@ $(RTL) $(WRAPPER)

# ------------------------------------------------------------------------------
# Logic tests around the oscillator model
# ------------------------------------------------------------------------------
$(BUILD)/tb_%.vvp: $(ROOT)/tests/rtl/tb_paswo_cal_%.sv $(RTL) $(MODEL)
	@mkdir -p $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_paswo_cal_$* -o $@ $(RTL) $(MODEL) $<

# The reset test alone, for the sign-off bench that reads unknown_outputs
reset: $(BUILD)/tb_reset.vvp
	@$(VVP) -n $(BUILD)/tb_reset.vvp

# Failed checks of the logic bench are a figure, not an error. Only a run
# that stops early or prints no single failures line exits non-zero.
logic: $(BUILD)/tb_logic.vvp
	@rm -f $(LOGIC_LOG)
	@status=0; $(VVP) -n $(BUILD)/tb_logic.vvp > $(LOGIC_LOG) 2>&1 || status=$$?; \
	cat $(LOGIC_LOG); \
	if [ $$status -ne 0 ]; then echo "logic: the simulation stopped with status $$status" >&2; exit 1; fi; \
	if [ "$$(grep -c '^failures = [0-9][0-9]*$$' $(LOGIC_LOG))" -ne 1 ]; then \
	  echo "logic: the log holds no single failures line" >&2; exit 1; fi

# Every logic test, failing on any failed check
test: $(BUILD)/tb_reset.vvp $(BUILD)/tb_logic.vvp
	@status=0; \
	echo "tb_paswo_cal_reset"; $(MAKE) -s --no-print-directory reset || status=1; \
	echo "tb_paswo_cal_logic"; $(MAKE) -s --no-print-directory logic || status=1; \
	grep -q '^failures = 0$$' $(LOGIC_LOG) 2>/dev/null || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD) $(COSIM)
