# datasheet plots in doc/plots from the trim, stability and thd benches

PLOT_FLAGS ?=

.PHONY: plots

# with PLOT_FLAGS=--reuse the script takes the runs already in build/plots
plots: sar-lib
	$(PYTHON) tools/plots.py $(PLOT_FLAGS)
