IVERILOG ?= iverilog

# the wrapper is compiled first so that its timescale also covers megrim_seq
build/cosim/megrim_seq_cosim.vvp: rtl/megrim_seq_cosim.sv rtl/megrim_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

.PHONY: cosim clean
cosim: build/cosim/megrim_seq_cosim.vvp

clean:
	rm -rf build/cosim
