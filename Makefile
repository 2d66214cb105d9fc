# ----------------------------------------------------------------------------
# Makefile    benches, tests and sign-off of lissome-ramp
# ----------------------------------------------------------------------------
CONFIG  := signoff/lissome_ramp.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all sweep plot supply blocks pytest signoff test corners clean

all: test

# Typical I-to-f sweep with its linearity figures
sweep:
	signoff sim $(CONFIG) conv_sweep --corner $(CORNER)

# doc/i_to_f_tt.png from the last typical sweep
plot: sweep
	$(PYTHON) scripts/plot_sweep.py build/signoff/lissome_ramp.sim.conv_sweep/spec/conv_sweep/tt doc/i_to_f_tt.png

# Supply sweep at every corner; signoff run refuses this deck (see signoff/pending)
supply:
	for corner in tt ss_cold ss_hot ff_hot; do \
	    signoff sim $(CONFIG) conv_supply --corner $$corner || exit 1; \
	done

# Block benches (comparator, one-shot, integrator) at every corner
blocks:
	for bench in comparator_delay oneshot_pulse integrator_reset; do \
	    for corner in tt ss_cold ss_hot ff_hot; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

# Every bench at every corner, outside CI
corners:
	for bench in mirror_dc mirror_ac conv_sweep conv_supply conv_power conv_start; do \
	    for corner in tt ss_cold ss_hot ff_hot; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

clean:
	rm -rf build
