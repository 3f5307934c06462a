# Logic: Yosys check and Icarus reset test
LOGIC_DIR := build/rtl
LOGIC_SOURCES := $(sort $(filter-out rtl/cosim_top.sv,$(wildcard rtl/*.sv)))

# No latch, every flop with an asynchronous reset, no multiple or missing drivers
SYNTH_SCRIPT := read_slang $(LOGIC_SOURCES); synth -top namsan_logic; check -assert; \
	select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$_DFFSR* t:$$_ALDFF*; \
	select -assert-none t:$$_DFF_?_ t:$$_DFFE_??_ t:$$_SDFF*; \
	tee -q -o $(LOGIC_DIR)/synth_stat.txt stat

.PHONY: synth logic-reset

synth: $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_DIR)
	@rm -f $(LOGIC_DIR)/synth_stat.txt
	@yosys -q -l $(LOGIC_DIR)/synth.log -p '$(SYNTH_SCRIPT)' > /dev/null 2>&1 \
		|| { grep -m 3 -E 'ERROR|rror:' $(LOGIC_DIR)/synth.log; \
		     echo "synth: failed (see $(LOGIC_DIR)/synth.log)"; exit 1; }
	@grep -q 'Build succeeded: 0 errors, 0 warnings' $(LOGIC_DIR)/synth.log \
		|| { echo "synth: the SystemVerilog front end reported warnings"; exit 1; }
	@if grep -E '^Warning:' $(LOGIC_DIR)/synth.log; then \
		echo "synth: Yosys warnings (see $(LOGIC_DIR)/synth.log)"; exit 1; fi
	@echo "synth: no latch, every flop reset, $$(grep -m 1 -E '^ +[0-9]+ +cells$$' \
		$(LOGIC_DIR)/synth_stat.txt | tr -s ' ')"

logic-reset:
	$(PYTHON) -m namsan.logic_reset

# Fitted ss and ff parameters of the logic bench's temperature ramps (tests/cases, committed).
# Each corner's model bench runs through signoff and its fit is written with the commit it ran
# from. The commit is read once, before the first file is written, and a tree with changes
# records it with -dirty. The fit is saved once it is complete, so signoff's verdict on the
# model rows does not stop the writing.
CASE_CORNERS := ss ff

.PHONY: case-parameters

case-parameters: cosim
	@commit=$$(git describe --always --dirty --abbrev=40) || exit 1; \
	for corner in $(CASE_CORNERS); do \
		out=build/signoff/case_parameters_$$corner; \
		signoff sim $(SIGNOFF_CONFIG) model --corner $$corner -j 1 --out $$out; \
		$(PYTHON) -m namsan.case_parameters --corner $$corner --commit $$commit \
			--run $$out || exit 1; \
	done
