model: check-env check-corner
	signoff sim $(CONFIG) model --corner $(CORNER)
