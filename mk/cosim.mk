# PI filter compiled for d_cosim (Icarus), read by the loop decks
COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/pi_filter.sv rtl/cosim_top.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/pi_filter.vvp

$(COSIM_DIR)/pi_filter.vvp: $(COSIM_SOURCES)
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -s cosim_top -o $@ $(COSIM_SOURCES)
