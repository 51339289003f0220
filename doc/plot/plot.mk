# PLOTS
# Redrawn from run folders, by default those of the last signoff run. Each
# picture's caption names the folder it was drawn from, after PLOT_NAME if set.
PLOT_SPEC   ?= build/signoff/merilo/spec
PLOT_BLOCKS ?= $(PLOT_SPEC)/blocks/tt
PLOT_LOOP   ?= $(PLOT_SPEC)/loop/tt
PLOT_STAMP  := build/venv/plot.stamp
PLOT_NAME   ?=

.PHONY: plots

$(PLOT_STAMP): | $(LAYOUT_PY)
	build/venv/bin/pip install -q --no-cache-dir matplotlib==3.11.2 numpy==2.4.6
	touch $@

plots: $(PLOT_STAMP)
	$(LAYOUT_PY) doc/plot/phase_noise.py $(PLOT_BLOCKS) doc/phase_noise.png $(if $(PLOT_NAME),"$(PLOT_NAME)")
	$(LAYOUT_PY) doc/plot/tuning_curves.py $(PLOT_SPEC) doc/tuning_curves.png $(if $(PLOT_NAME),"$(PLOT_NAME)")
	$(LAYOUT_PY) doc/plot/lock_transient.py $(PLOT_LOOP) doc/lock_transient.png $(if $(PLOT_NAME),"$(PLOT_NAME)")
