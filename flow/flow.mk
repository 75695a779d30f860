# flow targets

.PHONY: flow

flow:
	$(PYTHON) flow/flow.py
