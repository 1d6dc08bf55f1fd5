IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := map loop_fast loop_slow startup level_shifter strongarm slicer fold_settling buffer_step
CORNER ?= tt

.PHONY: all cosim test loop $(BENCHES) clean

all: cosim

# the wrapper is compiled first so that its timescale also covers megrim_seq
build/cosim/megrim_seq_cosim.vvp: rtl/megrim_seq_cosim.sv rtl/megrim_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

cosim: build/cosim/megrim_seq_cosim.vvp

# unit tests, then every sign-off configuration whole
test: cosim
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# the 1 MS/s loop at one corner, with its bits and figures
loop: cosim
	$(SIGNOFF) sim signoff/megrim.toml loop_fast --corner $(CORNER) --samples 0
	@cat build/signoff/megrim.sim.loop_fast/spec/loop_fast/$(CORNER)/iterations.txt

# one bench at one corner, e.g. make slicer CORNER=ss_cold
$(BENCHES): cosim
	$(SIGNOFF) sim signoff/megrim.toml $@ --corner $(CORNER) --samples 0

clean:
	rm -rf build
