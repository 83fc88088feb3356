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
TESTS     := search hold reset stall
TB_COMMON := $(ROOT)/tests/rtl/tb_oscillator.sv
WRAPPER   := $(ROOT)/benches/cosim/paswo_cal_whole.sv

.PHONY: all lint cosim test reset clean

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
# Logic tests
# ------------------------------------------------------------------------------
$(BUILD)/tb_%.vvp: $(ROOT)/tests/rtl/tb_paswo_cal_%.sv $(TB_COMMON) $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_paswo_cal_$* -o $@ $(RTL) $(TB_COMMON) $<

test: $(TESTS:%=$(BUILD)/tb_%.vvp)
	@status=0; for name in $(TESTS); do \
	  echo "tb_paswo_cal_$$name"; \
	  $(VVP) -n $(BUILD)/tb_$$name.vvp || status=1; \
	done; exit $$status

# The reset test alone, for the sign-off bench that reads unknown_outputs
reset: $(BUILD)/tb_reset.vvp
	@$(VVP) -n $(BUILD)/tb_reset.vvp

clean:
	rm -rf $(BUILD) $(COSIM)
