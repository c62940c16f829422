# Lestrel: RTL builds, Icarus benches, unit tests and sign-off runs

# The Icarus in /usr/bin is version 12, and ngspice's libvvp refuses a .vvp from
# another major version, so we name version 13 by its path.
IVERILOG ?= /usr/local/bin/iverilog
VVP      ?= /usr/local/bin/vvp
IVFLAGS  := -g2012 -Wall
# The unit tests and the benches' scripts run in the project's own environment, which the
# first target that needs it builds, so a fresh clone needs nothing installed by hand.
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
# runs at once in `make crossings`, one core each
CROSSING_RUNS ?= 2

RTL     := rtl/lestrel_backend.sv
COSIM   := build/rtl/lestrel_cosim.vvp
ENCODER := build/tb/encoder_tb.vvp
LOGIC   := build/tb/logic_tb.vvp
RESET   := build/tb/reset_tb.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv rtl layout extracted encoder-bench logic-bench flow test check ramp step-convergence tolerance-study trim-taps-orders reduction-check memory-study slice-memory crossings plots clean

all: rtl layout

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

rtl: $(COSIM)

$(COSIM): rtl/lestrel_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s lestrel_cosim -o $@ $^

# Comparator slice GDS, drawn by the klayout.db script (built here, never committed)
PYTHON_EXE ?= python3
SLICE_GDS := build/layout/comparator_slice.gds

layout: $(SLICE_GDS)

$(SLICE_GDS): layout/comparator_slice.py layout/devices.py layout/rows.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/comparator_slice.py $@

# The slice's extracted netlist with its fingers merged back into the schematic's devices, which
# the converter benches simulate
SLICE_EXTRACTED := build/extracted/comparator_slice.reduced.spice

extracted: $(SLICE_EXTRACTED)

$(SLICE_EXTRACTED): $(SLICE_GDS) layout/reduce_extracted.py signoff/comparator_slice.toml cells/comparator_slice.spice
	signoff extract signoff/comparator_slice.toml comparator_slice
	$(PYTHON_EXE) layout/reduce_extracted.py build/extracted/comparator_slice.spice $@

$(ENCODER): tb/encoder_tb.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s encoder_tb -o $@ $^

# Fail when the figure is missing, not only when the simulation exits with an error
encoder-bench: $(ENCODER)
	$(VVP) -n $< > build/tb/encoder.log; status=$$?; cat build/tb/encoder.log; \
	test $$status -eq 0 && grep -q '^worst_bubble_error_lsb = [0-9]' build/tb/encoder.log

$(LOGIC): tb/logic_tb.sv tb/backend_model.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s logic_tb -o $@ $^

$(RESET): tb/reset_tb.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s reset_tb -o $@ $^

# Self-checking bench against the reference model, then the reset test; as above, a missing
# figure fails the target
logic-bench: $(LOGIC) $(RESET)
	$(VVP) -n $(LOGIC) > build/tb/logic.log; status=$$?; cat build/tb/logic.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9]' build/tb/logic.log \
	    && grep -q '^checks = [0-9]' build/tb/logic.log
	$(VVP) -n $(RESET) > build/tb/reset.log; status=$$?; cat build/tb/reset.log; \
	test $$status -eq 0 && grep -q '^unknown_after_reset = [0-9]' build/tb/reset.log

# The back end through the stock OpenROAD flow (sky130hd, 5 ns), timed at slow and fast corners
flow:
	python3 flow/backend_flow.py

# Unit tests of the model, measurements and trim procedure
test: venv
	$(PYTHON) -m pytest -q tests

# Unit tests, then every sign-off configuration, whole
check: test rtl extracted
	@export PATH="$(abspath $(VENV))/bin:$$PATH"; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit $$?; \
	done

# Main job: the converter on a full-scale ramp at typical, with the drawn slice extracted
ramp: rtl venv extracted
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/lestrel.toml ramp --corner tt

# Normal-mode and test-mode trips against the time step, at tt (outside CI, about an hour)
step-convergence: rtl venv extracted
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim studies/lestrel_studies.toml step_convergence --corner tt
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim studies/lestrel_studies.toml scan_step_convergence --corner tt

# Looser truncation-error tolerances and one-clock windows at 50 ps against trtol = 1, both
# orders of levels, at tt (outside CI, about 15 minutes on four cores)
tolerance-study: rtl venv extracted
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim studies/lestrel_studies.toml tolerance_study --corner tt

# trim_taps with the levels of each pass going up (CI's) and going down through the comparators,
# both at once, eight processes each, at tt (outside CI, about 20 minutes on eight cores)
trim-taps-orders: rtl venv extracted
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/lestrel.toml trim_taps --corner tt & \
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim studies/lestrel_studies.toml trim_taps_split_down --corner tt; \
	down=$$?; wait $$!; up=$$?; test $$up -eq 0 -a $$down -eq 0

# One-decision trips of the slice alone on Magic's netlist and the reduced one, at tt and ss_hot,
# and the worse corner's difference, which must stay within 0.1 mV (outside CI, about 12 minutes
# on one core). signoff sim shortens a long list of figures, so the bench's own log is kept.
REDUCTION_CHECK := build/reduction_check
REDUCTION_RUN := build/signoff/lestrel_studies.sim.reduction_check/spec/reduction_check

reduction-check: venv extracted
	@mkdir -p $(REDUCTION_CHECK)
	@for corner in tt ss_hot; do \
	    PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim studies/lestrel_studies.toml reduction_check \
	        --corner $$corner > $(REDUCTION_CHECK)/$$corner.log 2>&1; status=$$?; \
	    cat $(REDUCTION_CHECK)/$$corner.log; test $$status -eq 0 || exit $$status; \
	    cp $(REDUCTION_RUN)/$$corner/command.log $(REDUCTION_CHECK)/$$corner.figures.log || exit 1; \
	done
	$(PYTHON) benches/reduction_check.py --summary $(REDUCTION_CHECK)/tt.figures.log $(REDUCTION_CHECK)/ss_hot.figures.log

# Study benches outside CI. signoff empties a bench's run folder on every run, so each corner's
# results are copied to build/memory/BENCH_CORNER before the next corner starts.
STUDY_RUN = PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim studies/lestrel_studies.toml $(1) --corner $(2) \
	&& rm -rf build/memory/$(1)_$(2) && mkdir -p build/memory \
	&& cp -r build/signoff/lestrel_studies.sim.$(1)/spec/$(1)/$(2) build/memory/$(1)_$(2)

# Trips of comparators 1, 4 and 7 after 0 to 3 conditioning samples, both orders, with the residue
# nodes read at every decision, at tt and ss_cold; then one-clock windows with a guard clock after
# the decided sample at both corners, and at half the time step at tt (about 105 core minutes,
# two at a time)
memory-study: rtl venv extracted
	$(call STUDY_RUN,memory_study,tt)
	$(call STUDY_RUN,memory_study,ss_cold)
	$(call STUDY_RUN,memory_guard,tt)
	$(call STUDY_RUN,memory_guard,ss_cold)
	$(call STUDY_RUN,memory_half_step,tt)

# Comparator 4 alone after small and full-scale samples of both signs, the schematic slice against
# its clamped and equalised study copies, with the preamp gain rows' decks on each at every corner,
# then at ss_cold with 43 fF on each preamp output and on the reduced extracted slice (one core)
slice-memory: venv extracted
	$(call STUDY_RUN,slice_memory,tt)
	$(call STUDY_RUN,slice_memory,ss_cold)
	$(call STUDY_RUN,slice_memory,ss_hot)
	$(call STUDY_RUN,slice_memory,ff_cold)
	$(call STUDY_RUN,slice_memory_heavy,ss_cold)
	$(call STUDY_RUN,slice_memory_extracted,ss_cold)

# Block benches at the ten crossed corners, outside CI, written to doc/crossings.md.
# A missed row is recorded there; only a tool error stops the target.
crossings: rtl venv extracted
	$(PYTHON) crossings/crossings.py run --parallel $(CROSSING_RUNS)

# Datasheet plots from a whole sign-off run (RUN, default the last one), outside CI. Their own
# environment holds matplotlib, which nothing else needs.
RUN ?= build/signoff/lestrel
PLOT_VENV := build/plot-venv

$(PLOT_VENV)/ready: doc/plot-requirements.txt
	rm -rf $(PLOT_VENV)
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q --no-cache-dir -r doc/plot-requirements.txt
	touch $@

plots: $(PLOT_VENV)/ready
	$(PLOT_VENV)/bin/python doc/plots.py $(RUN) doc

clean:
	rm -rf build
