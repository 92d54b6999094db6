# Husotherm datasheet

RUN ?= build/signoff/husotherm
FE_CORE_RUN ?= build/signoff/fe_core
DATASHEET ?= doc/datasheet.md README.md

.PHONY: datasheet

# Figures, layout picture and results table from one sign-off run, for example
# make datasheet RUN_NAME="CI run of 4aaf95f, clean clone"
# The netlists and guesses are built because the table reads every file that a bench's deck includes.
datasheet: deps netlist guesses layout-png
	@test -n "$(RUN_NAME)" || { echo "datasheet: give RUN_NAME, the name of the run that the datasheet shows"; exit 1; }
	$(PYTHON) scripts/datasheet.py --run $(RUN) --fe-core-run $(FE_CORE_RUN) --run-name "$(RUN_NAME)" \
	  --datasheet $(DATASHEET) --out doc
