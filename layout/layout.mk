# LAYOUT
# gdstk from PyPI in a venv of the build; KLayout's Python draws the picture.
LAYOUT_PY  := build/venv/bin/python
LAYOUT_GDS := build/layout/ring_osc.gds

.PHONY: layout layout-png

all: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_PY):
	python3 -m venv build/venv
	build/venv/bin/pip install -q --no-cache-dir gdstk==1.0.2

$(LAYOUT_GDS): layout/ring_osc.py | $(LAYOUT_PY)
	$(LAYOUT_PY) layout/ring_osc.py $@

# doc/ring_osc_layout.png is committed; remake it after a change to the drawing
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) doc/ring_osc_layout.png
