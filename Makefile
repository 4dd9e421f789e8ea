PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STRAKEL := $(BIN)/strakel
TIMED := .ci/timed
CELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.tcl.j2)))

.PHONY: all setup template build lef pytest signoff test clean

all: setup template build signoff

setup: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

template: setup
	$(TIMED) template $(STRAKEL) template

build: setup
	$(TIMED) build $(STRAKEL) build all

lef: build
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/lef/DoubleSite.lef lef/

pytest: setup
	$(TIMED) pytest $(BIN)/python -m pytest -q

signoff: setup
	PATH="$(CURDIR)/$(BIN):$$PATH" $(TIMED) signoff signoff run signoff/strakel.toml

test: template build pytest signoff

clean:
	rm -rf build
