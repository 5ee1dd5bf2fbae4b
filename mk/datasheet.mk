# The datasheet's table and plots from a sign-off run, included from the Makefile.
#   make datasheet RUN=build/signoff/nonius_pole
#   RUN          the filter's run folder, filled by `signoff run signoff/nonius_pole.toml`
#   CORE_RUN     the drawn core's run folder (signoff/core.toml); empty to leave its rows out
#   LABEL        the filter run's name in the datasheet (default: from its report.json)
#   CORE_LABEL   the same for the core's run

RUN ?= build/signoff/nonius_pole
CORE_RUN ?= build/signoff/core
LABEL ?=
CORE_LABEL ?=

.PHONY: datasheet

datasheet:
	$(PYTHON) analysis/datasheet_table.py --doc doc/datasheet.md \
	  --run $(RUN) --config signoff/nonius_pole.toml --label "$(LABEL)" \
	  $(if $(CORE_RUN),--run $(CORE_RUN) --config signoff/core.toml --label "$(CORE_LABEL)")
	$(PYTHON) analysis/datasheet_plots.py --run $(RUN) --config signoff/nonius_pole.toml \
	  --label "$(LABEL)" --out doc --doc doc/datasheet.md
