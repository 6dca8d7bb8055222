# the noise budget at one corner through signoff sim, with the corner's kit models and cells
BUDGET_CONFIG := benches/budget.toml
BUDGET_RUN = build/signoff/budget.sim.budget/spec/budget/$(CORNER)

budget: check-env check-corner
	signoff sim $(BUDGET_CONFIG) budget --corner $(CORNER)
	$(PYTHON) -m nutap.budget plot $(BUDGET_RUN) doc/phase_noise.png
