# the tau bench takes about 75 core-minutes a corner at each load, and BENCHES="dco loop model" leaves it out
BENCHES ?= dco loop model tau
WIRES2X_CORNERS ?= tt ss ff
WIRES2X_CORES ?= 2
WIRES2X_OUT := build/wires2x

wires2x: check-env
	$(PYTHON) -m nutap.wires2x run $(WIRES2X_OUT) --benches "$(BENCHES)" --corners "$(WIRES2X_CORNERS)" --cores $(WIRES2X_CORES)
	$(PYTHON) -m nutap.wires2x table $(WIRES2X_OUT) --benches "$(BENCHES)" --corners "$(WIRES2X_CORNERS)" --markdown $(WIRES2X_OUT)/table.md; status=$$?; \
	$(if $(filter dco,$(BENCHES)),$(PYTHON) -m nutap.plots.dco_tuning --wires2x $(WIRES2X_OUT) "$(WIRES2X_CORNERS)" $(WIRES2X_OUT)/dco_tuning.png || status=1;) exit $$status
