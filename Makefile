IVERILOG ?= iverilog
KLAYOUT ?= klayout
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := map loop_fast loop_slow startup startup_vdda_first startup_vcore_first level_shifter strongarm slicer slicer_slow fold_settling buffer_step bias_skew
CORNER ?= tt
JOBS ?= 2

.PHONY: all cosim gds packages assessment layout_png test loop $(BENCHES) seq_tb seq_flow map_grid bifurcation crossings model_crossings layout_rules datasheet clean charge

all: cosim gds

# the Python packages that the measurement code, the model, the layout rule figures and their tests
# import, installed once for each build folder
PACKAGES := numpy pytest klayout
build/packages.stamp:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	mkdir -p $(@D)
	touch $@

packages: build/packages.stamp

# matplotlib, for the plots of the datasheet and the bifurcation off CI
build/plot_packages.stamp: build/packages.stamp
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	touch $@

# NIST's SP 800-90B assessment, which the model runs on its bits, from the distribution
assessment:
	@command -v ea_non_iid >/dev/null || { apt-get update -qq && apt-get install -y -qq sp800-90b-entropy-assessment; }

# the wrapper is compiled first so that its timescale also covers megrim_seq
build/cosim/megrim_seq_cosim.vvp: rtl/megrim_seq_cosim.sv rtl/megrim_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

cosim: build/cosim/megrim_seq_cosim.vvp

# the drawn loop core from the kit's PCells
build/gds/fold_core.gds: layout/fold_core.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -b -r $< -rd output=$@

gds: build/gds/fold_core.gds

# off CI: the picture of the drawn core in doc/
layout_png: build/gds/fold_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -b -r layout/plot.py -rd source=$< -rd output=doc/fold_core_layout.png

# unit tests, then every sign-off configuration whole
test: cosim gds packages assessment
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m megrim.layout_rules build/gds/fold_core.gds --cell fold_core
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# the 1 MS/s loop at one corner, with its bits and figures
loop: cosim gds packages
	$(SIGNOFF) sim signoff/megrim.toml loop_fast --corner $(CORNER) --samples 0
	@cat build/signoff/megrim.sim.loop_fast/spec/loop_fast/$(CORNER)/iterations.txt

# one bench at one corner, e.g. make slicer CORNER=ss_cold
$(BENCHES): cosim gds packages
	$(SIGNOFF) sim signoff/megrim.toml $@ --corner $(CORNER) --samples 0

# off CI: the datasheet's curves from the results of a whole run of megrim.toml
RESULTS ?= build/signoff/megrim/spec
datasheet: build/plot_packages.stamp
	$(PYTHON) -m megrim.plots $(RESULTS) --out doc

# off CI: the DC map at every fold code, at the three corners
CODE_LIST := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
bifurcation: gds build/plot_packages.stamp
	-$(SIGNOFF) sim signoff/megrim.toml map --corner tt,ss_cold,ff_hot --at fold_code=$(CODE_LIST) --samples 0 -j $(JOBS) \
		--out build/sweeps/bifurcation
	$(PYTHON) -m megrim.bifurcation build/sweeps/bifurcation/spec/map --command "make bifurcation" \
		--table doc/bifurcation.rst --plot doc/bifurcation.png

# the sequencer's self-checking bench and reset test in Icarus
seq_tb:
	$(PYTHON) -m megrim.seq_tb build/seq_tb

# off CI: the DC map over every process, supply and temperature
GRID_CORNERS := grid_tt,grid_ss,grid_ff,grid_sf,grid_fs
map_grid: gds packages
	-$(SIGNOFF) sim sweeps/grid.toml map --corner $(GRID_CORNERS) --at vdd=3.0,3.3,3.6 --at temp=-40,27,85 -j $(JOBS) \
		--samples 0 --out build/sweeps/grid
	$(PYTHON) -m megrim.tables build/sweeps/grid/spec --title "DC map over the operating range" \
		--command "make map_grid" \
		--text "Each row is one sweep of the map bench at a process, analog supply and temperature, with typical passives and a 1.2 V core supply. Misses name the figures outside the project's rows (exponent at least 0.2, ones fraction 0.45 to 0.55, span at least 400 mV)." \
		--table map:lyapunov,ones_fraction,fold_span_mv,peak_height_mv,top_width_mv,rise_slope,fall_slope_orbit,fold_product,fall_slope_image,third_below_peak_widths,m1_margin_min_mv,m3_margin_min_mv,m5_margin_min_mv,orbit_margin_mv,vbrk_minus_peak_mv,peak_per_vdda \
		--bound lyapunov:0.2: --bound ones_fraction:0.45:0.55 --bound fold_span_mv:400: > doc/map_grid.rst.new && mv doc/map_grid.rst.new doc/map_grid.rst

# off CI: the shortest bench of each block at the crossings of the ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs,sf,fs
CROSSING_BENCHES := map buffer_step fold_settling bias_skew slicer strongarm level_shifter
crossings: cosim gds packages
	-$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/sweeps/crossings
	$(PYTHON) -m megrim.tables build/sweeps/crossings/spec --title "Crossings" \
		--command "make crossings" \
		--text "Each block's shortest bench at the crossings of the specification's ranges: ss at -40 C with vdda 3.6 V and vcore 1.08 V (ss_cold_high), ff at 85 C with vdda 3.0 V and vcore 1.08 V (ff_hot_low), ss transistors with bcs passives and ff transistors with wcs passives, and the skewed processes sf and fs at 3.3 V and 27 C. The map rows are also run at the supply and temperature ends of each crossing." \
		--table map:fold_span_mv,lyapunov,ones_fraction,ones_fraction_vthr,peak_height_mv,rise_slope,fall_slope_orbit,m3_margin_min_mv,vbrk_minus_peak_mv \
		--table buffer_step:buffer_error1_mv,buffer_error2_mv,buffer_error3_mv \
		--table fold_settling:settle_error1_mv,settle_error2_mv,settle_error3_mv \
		--table bias_skew:c2_skew_error_mv,vfold_lead_ns \
		--table slicer:trip_minus_vbrk_mv,trip_minus_vthr_mv,vthr_dc_v,vthr_at_strobe_v,decision_ns \
		--table strongarm:sa_trip_offset_mv,sa_decision_ns,sa_kick_c1_mv \
		--table level_shifter:ls_rise_delay_ns,ls_fall_delay_ns,ls_charge_rise_pc,ls_charge_fall_pc,ls_idle_na \
		--bound lyapunov:0.2: --bound ones_fraction:0.45:0.55 --bound fold_span_mv:400: \
		--bound c2_skew_error_mv:-1:1 > doc/crossings.rst.new && mv doc/crossings.rst.new doc/crossings.rst

# off CI: the model at the same crossings, its long records included
model_crossings: gds packages assessment
	-$(SIGNOFF) sim sweeps/crossings.toml model --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/sweeps/model_crossings
	$(PYTHON) -m megrim.tables build/sweeps/model_crossings/spec --title "Model at the crossings" \
		--command "make model_crossings" \
		--text "The model bench (10^6 iterations with hold noise, an estimate) at the crossings of make crossings. Misses name the figures outside the specification's model rows (exponent at least 0.2, ones fraction 0.45 to 0.55)." \
		--table model:lyapunov,ones_fraction,min_entropy,nist_min_entropy,trip_minus_vbrk_mv,trip_minus_vthr_mv,residue_min_mv,residue_max_mv,noiseless_period \
		--bound lyapunov:0.2: --bound ones_fraction:0.45:0.55 > doc/model_crossings.rst.new && mv doc/model_crossings.rst.new doc/model_crossings.rst

# the project's own LU.b and wide-metal spacing figures on the drawn loop core
layout_rules: build/gds/fold_core.gds packages
	$(PYTHON) -m megrim.layout_rules build/gds/fold_core.gds --cell fold_core

# the sequencer through the stock OpenROAD flow, in build/seq_flow
seq_flow:
	$(PYTHON) -m megrim.seq_flow

clean:
	rm -rf build

# off CI: vdda charge per iteration by block and cycle at tt, at both rates, beside loop_slow's power
CHARGE_RUNS := build/charge
charge: cosim gds packages
	rm -rf $(CHARGE_RUNS)
	-$(SIGNOFF) sim signoff/megrim.toml loop_slow --corner tt --samples 0 -j 1 --out $(CHARGE_RUNS)/loop_slow
	$(PYTHON) -m megrim.charge $(CHARGE_RUNS) --loop-slow $(CHARGE_RUNS)/loop_slow/spec/loop_slow/tt/levels.txt \
		--command "make charge" --table doc/charge.rst
