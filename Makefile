# uvkeep: two commands do all set-up on a fresh machine.
#   make library   builds every cell and writes every view (GDS and extraction under build/)
#   make test      runs the sign-off gates and fault tests
#   make views     rebuilds and rewrites the committed views in library/ (LEF, Liberty,
#                  Verilog, reports); make library alone writes them under build/library/
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

.PHONY: venv library views test unmet clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

library: venv
	$(BIN)/uvkeep build --jobs $(JOBS)

views: venv
	$(BIN)/uvkeep build --jobs $(JOBS) --commit-views

test: library
	$(BIN)/pytest -v -rA tests

unmet: venv
	$(BIN)/uvkeep unmet

clean:
	rm -rf build
