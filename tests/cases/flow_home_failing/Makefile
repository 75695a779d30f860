# Stands in for the flow Makefile and fails at once

all:
	@echo "flow step failed"
	@exit 2
