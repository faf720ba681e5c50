BUILD ?= build

# DATASHEET
# Plots and the table of figures from one sign-off run. Point DATASHEET_RUN at another folder
# with spec/ (a `signoff sim --out` folder, say) to draw from it, and give DATASHEET_COMMIT to
# have the commit named; the generators ask nothing of git.
DATASHEET_RUN ?= $(BUILD)/signoff/basetile
DATASHEET_OTA_RUN ?= $(BUILD)/signoff/ota
DATASHEET_SOURCES ?= doc/datasheet_sources.txt
DATASHEET_LINEARITY ?= doc/model_linearity.csv
DATASHEET_COMMIT ?=
DATASHEET_WORK := $(BUILD)/datasheet

.PHONY: datasheet datasheet-table datasheet-plots gnuplot

datasheet: datasheet-table datasheet-plots layout-png

datasheet-table:
	@mkdir -p $(DATASHEET_WORK)
	tclsh scripts/datasheet_table.tcl $(DATASHEET_SOURCES) "$(DATASHEET_COMMIT)" \
		signoff/basetile.toml $(DATASHEET_RUN) signoff/ota.toml $(DATASHEET_OTA_RUN) \
		> $(DATASHEET_WORK)/datasheet_figures.rst
	mv $(DATASHEET_WORK)/datasheet_figures.rst doc/datasheet_figures.rst

datasheet-plots: gnuplot
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_RUN) doc $(DATASHEET_WORK) $(DATASHEET_LINEARITY)

# The image has no plotting package. The package lists may be absent on a fresh machine, so
# a failed install is retried once after an update.
gnuplot:
	@command -v gnuplot > /dev/null || apt-get install -y -qq gnuplot-nox \
		|| (apt-get update -qq && apt-get install -y -qq gnuplot-nox)
