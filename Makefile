PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= tt
JOBS ?=
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS))

.PHONY: install test liberty sample run clean

install: $(BIN)/gull-trace

$(BIN)/gull-trace: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

test: install
	$(BIN)/python -m pytest tests -q

liberty: install
	$(BIN)/gull-trace $(JOBS_FLAG) liberty --corner $(CORNER)

sample: install
	$(BIN)/gull-trace $(JOBS_FLAG) sample --corner $(CORNER) --out build/liberty/sample_$(CORNER).lib

run: liberty sample
	signoff run signoff/gull.toml
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . || true

clean:
	rm -rf build
