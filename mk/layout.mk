# Drawn detector front end: GDS from its gdstk script, and the picture in the docs
GDS_DIR := build/gds
FRONTEND_SOURCES := layout/tdc_frontend.py blocks/pfd.spice blocks/chargepump.spice \
	blocks/cdac.spice blocks/comparator.spice

.PHONY: gds layout-plot
gds: $(GDS_DIR)/tdc_frontend.gds

$(GDS_DIR)/tdc_frontend.gds: $(FRONTEND_SOURCES)
	$(PYTHON) layout/tdc_frontend.py --out $@

# KLayout's Python module lives in the design machine's own interpreter
layout-plot: $(GDS_DIR)/tdc_frontend.gds
	$${PYTHON_EXE:-python3} tools/plot_layout.py $< doc/plots/tdc_frontend.png
