# ----------------------------------------------------------------------------
# Makefile    benches, tests and sign-off of lissome-ramp
# ----------------------------------------------------------------------------
CONFIG  := signoff/lissome_ramp.toml
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CORNER  ?= tt
CORNERS := tt ss_cold ss_cold_lowrc ss_hot ff_hot

# $(call sims,CONFIG,BENCHES,CORNERS,FLAGS): each bench at each corner
sims = for bench in $(2); do \
	    for corner in $(3); do \
	        signoff sim $(1) $$bench --corner $$corner $(4) || exit 1; \
	    done; \
	done

.PHONY: all sweep plot plots blocks nl-grid mirror-bias comparator-well crossings layout counter cosim model linearity dynamic-range step mirror-nets counter-bench counter-cases counter-flow spread drift drift-causes pytest signoff test corners clean

all: test

# Typical I-to-f sweep with its linearity figures
sweep: layout
	signoff sim $(CONFIG) conv_sweep --corner $(CORNER)

# doc/i_to_f_tt.png from the last typical sweep
plot: sweep
	$(PYTHON) scripts/plot_sweep.py build/signoff/lissome_ramp.sim.conv_sweep/spec/conv_sweep/tt doc/i_to_f_tt.png

# Datasheet plots at every corner
PLOT_CORES       ?= 2
comma            := ,
empty            :=
space            := $(empty) $(empty)
CORNER_LIST      := $(subst $(space),$(comma),$(CORNERS))
SWEEP_RUNS       := build/signoff/lissome_ramp.sim.conv_sweep/spec/conv_sweep
MIRROR_RUNS      := build/signoff/lissome_ramp.sim.mirror_ac
MIRROR_SCHEMATIC := build/signoff/lissome_ramp.sim.mirror_ac.schematic

# Every signoff sim empties its run folder first, so all corners go into one
# sim, and the schematic mirror runs are given a folder of their own.
plots: layout
	$(call sims,$(CONFIG),conv_sweep mirror_ac,$(CORNER_LIST),-j $(PLOT_CORES))
	$(call sims,$(CONFIG),mirror_ac,$(CORNER_LIST),-j $(PLOT_CORES) --schematic --out $(MIRROR_SCHEMATIC))
	$(PYTHON) scripts/plot_corners.py $(SWEEP_RUNS) --corners $(CORNER_LIST) \
	    --curve doc/i_to_f_corners.png --residual doc/nonlinearity_residual.png
	$(PYTHON) scripts/plot_mirror_gain.py --corners $(CORNER_LIST) --extracted $(MIRROR_RUNS)/spec/mirror_ac \
	    --schematic $(MIRROR_SCHEMATIC)/spec/mirror_ac doc/mirror_gain.png
	$(PYTHON) scripts/plot_sweep.py $(SWEEP_RUNS)/tt doc/i_to_f_tt.png

# Block benches (comparator, one-shot, integrator) and the converter around
# its reset at every corner
BLOCK_CORES ?= 5

blocks: layout
	$(call sims,$(CONFIG),comparator_delay oneshot_pulse integrator_reset conv_reset,$(CORNER_LIST),-j $(BLOCK_CORES))

# Nonlinearity on conv_sweep's grid against the grid with its midpoints
# added, at every corner (outside CI)
GRID_RUNS := build/nl-grid
GRID_CORES ?= 2

nl-grid: layout
	signoff sim $(CONFIG) conv_sweep --corner $(CORNER_LIST) -j $(GRID_CORES) --out $(GRID_RUNS)/sweep
	signoff sim $(CONFIG) conv_sweep_mid --corner $(CORNER_LIST) -j $(GRID_CORES) --out $(GRID_RUNS)/mid
	for corner in $(CORNERS); do \
	    echo "$$corner:"; \
	    $(PYTHON) -m lissome_ramp.post grid $(GRID_RUNS)/sweep/spec/conv_sweep/$$corner \
	        $(GRID_RUNS)/mid/spec/conv_sweep_mid/$$corner || exit 1; \
	done

# Mirror Ib and well currents at every corner; devices are read by name,
# which the extracted mirror renumbers
mirror-bias:
	$(call sims,$(CONFIG),mirror_bias,$(CORNER_LIST),-j $(BLOCK_CORES) --schematic)

# Block and converter benches at the range crossings, outside CI
CROSSINGS     := crossings/lissome_ramp_crossings.toml
CROSS_CORNERS := x_ss_cold_13 x_ff_hot_13 x_ff_hot_15_rchigh x_ss_hot_13_rclow
CROSS_MIRROR  := x_sf_27_14 x_fs_27_14

# The log is written first and shown after, so a failed run fails the target.
crossings: layout
	mkdir -p build
	( $(call sims,$(CROSSINGS),mirror_dc mirror_ac,$(CROSS_CORNERS) $(CROSS_MIRROR)); \
	  $(call sims,$(CROSSINGS),comparator_delay oneshot_pulse integrator_reset conv_sweep,$(CROSS_CORNERS)) \
	) > build/crossings.log 2>&1; \
	status=$$?; cat build/crossings.log; exit $$status

# build/gds/CELL.gds and doc/CELL_layout.png of the drawn cells; needs the
# klayout module. The GDS files are real targets, so that concurrent runs of
# make never rewrite a layout that signoff is reading.
DRAWN := lr_mirror lr_integrator lr_comparator
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/shapes.py
	$(PYTHON_EXE) layout/$*.py

# Comparator headroom, well bias and PNP estimate at every corner; devices
# are read by name
comparator-well:
	$(call sims,$(CONFIG),comparator_well,$(CORNER_LIST),-j $(BLOCK_CORES) --schematic)

# Compiled counter RTL, which conv_counter runs in Icarus through d_cosim
COUNTER_VVP := build/counter/lr_counter.vvp

$(COUNTER_VVP): rtl/lr_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

counter: $(COUNTER_VVP)

# Transistor converter with the counter's RTL at every corner, one after
# another; each corner's figures and ngspice's CPU time are kept in build/cosim
COSIM_RUN := build/signoff/lissome_ramp.sim.conv_counter/spec/conv_counter

cosim: layout $(COUNTER_VVP)
	mkdir -p build/cosim
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) conv_counter --corner $$corner > build/cosim/$$corner.txt 2>&1; \
	    status=$$?; \
	    grep -h 'Total analysis time' $(COSIM_RUN)/$$corner/run.log >> build/cosim/$$corner.txt; \
	    cat build/cosim/$$corner.txt; [ $$status -eq 0 ] || exit 1; \
	done

# Model bench at every corner, keeping each corner's figures and parameter file
MODEL_RUN    := build/signoff/lissome_ramp.sim.model/spec/model
MODEL_PARAMS := $(CORNERS:%=build/model/%.json)

model: layout
	mkdir -p build/model
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner > build/model/$$corner.txt 2>&1; \
	    status=$$?; cat build/model/$$corner.txt; [ $$status -eq 0 ] || exit 1; \
	    cp $(MODEL_RUN)/$$corner/model_params.json build/model/$$corner.json || exit 1; \
	done

# Long records from the model, outside CI; their tables are copied into
# doc/records
linearity: model
	$(PYTHON) -m lissome_ramp.records linearity build/records/linearity.txt $(MODEL_PARAMS)
	mkdir -p doc/records
	cp build/records/linearity.txt doc/records/linearity.txt
	$(PYTHON) scripts/plot_model_residual.py build/records/linearity.csv doc/model_residual.png

dynamic-range: model
	$(PYTHON) -m lissome_ramp.records dynamic-range build/records/dynamic_range.txt $(MODEL_PARAMS)
	mkdir -p doc/records
	cp build/records/dynamic_range.txt doc/records/dynamic_range.txt

# Step response between 2 and 100 uA at every corner, outside CI; each
# corner's figures are kept in build/step
step: layout
	mkdir -p build/step
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) conv_step --corner $$corner > build/step/$$corner.txt 2>&1; \
	    status=$$?; cat build/step/$$corner.txt; [ $$status -eq 0 ] || exit 1; \
	    cat build/signoff/lissome_ramp.sim.conv_step/spec/conv_step/$$corner/post.log >> build/step/$$corner.txt || exit 1; \
	done

# Mirror bandwidth with each extracted net's capacitance removed in turn, at
# every corner, outside CI
NETS_RUN := build/signoff/lissome_ramp.sim.mirror_nets/spec/mirror_nets

mirror-nets: layout
	signoff sim $(CONFIG) mirror_nets --corner $(CORNER_LIST) -j 2
	for corner in $(CORNERS); do \
	    echo "mirror_nets $$corner"; cat $(NETS_RUN)/$$corner/command.log || exit 1; \
	done

# Counter's testbench and reset test in Icarus, on the model's pulse trains
counter-bench:
	signoff sim $(CONFIG) counter_bench --corner tt

# The model's parameter files behind counter-bench's pulse trains, from the
# model bench at tt, ss_cold and ff_hot; generated, and committed as such
COUNTER_CORNERS := tt ss_cold ff_hot

counter-cases:
	$(MAKE) model CORNERS="$(COUNTER_CORNERS)"
	for corner in $(COUNTER_CORNERS); do \
	    cp build/model/$$corner.json tests/cases/counter_model_$$corner.json || exit 1; \
	done

# Gated counter through the stock flow outside the sign-off, then
# doc/lr_counter_layout.png from its 6_final.gds (scripts/counter_layout.py)
COUNTER_GDS := build/counter_flow/results/sky130hd/lr_counter/base/6_final.gds

counter-flow:
	$(PYTHON) -m lissome_ramp.counter_flow
	$(PYTHON_EXE) scripts/counter_layout.py $(COUNTER_GDS) doc/lr_counter_layout.png

# Full scale at 100, 50 and 20 uA over 20 mismatch samples at ss_cold and
# ff_hot, with Rz and with Rz bypassed in the same samples, and the spread
# of each period term (outside CI)
SPREAD_RUN   := build/signoff/lissome_ramp.sim.conv_spread/spec/conv_spread
SPREAD_CORES ?= 3

spread: layout
	signoff sim $(CONFIG) conv_spread --corner ss_cold,ff_hot --samples 20 -j $(SPREAD_CORES)
	$(PYTHON) -m lissome_ramp.spread --terms $(SPREAD_RUN)

# Gain drift from 0 to 70 C at 1.4 V for the tt, ss_cold and ff_hot
# processes, and its causes at tt from the model and block benches (outside CI)
DRIFT_RUNS     := build/drift
DRIFT_CORES    ?= 3
DRIFT_AT       := --at temp=0,27,70 --at vdd=1.4
DRIFT_MODEL    := $(DRIFT_RUNS)/model/spec/model
DRIFT_SETTINGS := tt_temp_0.0_vdd_1.4 tt_temp_27.0_vdd_1.4 tt_temp_70.0_vdd_1.4

drift: layout
	signoff sim $(CONFIG) conv_sweep --corner tt,ss_cold,ff_hot $(DRIFT_AT) -j $(DRIFT_CORES) --out $(DRIFT_RUNS)/sweep
	$(PYTHON) -m lissome_ramp.drift sweep $(DRIFT_RUNS)/sweep/spec/conv_sweep

drift-causes: layout
	signoff sim $(CONFIG) model --corner tt $(DRIFT_AT) -j $(DRIFT_CORES) --out $(DRIFT_RUNS)/model
	signoff sim $(CONFIG) integrator_reset comparator_delay mirror_dc --corner tt $(DRIFT_AT) -j $(DRIFT_CORES) \
	    --out $(DRIFT_RUNS)/blocks
	$(PYTHON) -m lissome_ramp.drift model $(DRIFT_SETTINGS:%=$(DRIFT_MODEL)/%/model_params.json)

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, side by side; each log is shown once all
# have ended
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout $(COUNTER_VVP)
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo; echo "signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: pytest signoff

# Every bench at every corner, outside CI
corners: layout
	$(call sims,$(CONFIG),mirror_dc mirror_ac conv_sweep conv_supply conv_power conv_start,$(CORNERS))

clean:
	rm -rf build
