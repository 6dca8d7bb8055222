# datasheet from the newest record in doc/records/, without the kit or a simulator
DATASHEET := doc/datasheet.md
DATASHEET_RUN := build/signoff/nutap
RUN_NAME ?=

.PHONY: datasheet-record

datasheet:
	$(PYTHON) -m nutap.datasheet build $(DATASHEET)

# record a finished sign-off run, for example RUN_NAME="signoff run on a clean clone"
datasheet-record:
	@test -n "$(RUN_NAME)" || { echo "name the run: make datasheet-record RUN_NAME='...'"; exit 2; }
	$(PYTHON) -m nutap.datasheet record $(DATASHEET_RUN) doc/records --run "$(RUN_NAME)"
