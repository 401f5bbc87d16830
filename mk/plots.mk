# DATASHEET PLOTS
# Drawn from the run folders of a whole signoff run of sacora.toml in PLOT_BUILD, named on every plot by
# PLOT_RUN, for example make plots PLOT_BUILD=../clean/build PLOT_RUN="clean-clone run of 8006e37".
PLOT_BUILD ?= build
PLOT_RUN ?= run folders in $(PLOT_BUILD)

.PHONY: plots
plots: | setup
	$(PYTHON) -m sacora.plots $(PLOT_BUILD) doc/plots --run "$(PLOT_RUN)"
