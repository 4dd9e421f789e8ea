PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STRAKEL := $(BIN)/strakel
TIMED := .ci/timed
CELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.tcl.j2)))
CHARACTERISED := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/char.toml)))
WITH_VENV := PATH="$(CURDIR)/$(BIN):$$PATH"

.PHONY: all setup template build extract char lef views pytest signoff test clean

all: setup template build extract char signoff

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

extract: build
	$(WITH_VENV) $(TIMED) extract signoff extract signoff/strakel.toml $(CHARACTERISED)

char: extract
	$(TIMED) char $(STRAKEL) char $(CHARACTERISED)

lef: build
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/lef/DoubleSite.lef lef/

views: char
	mkdir -p lib/typ lib/slow verilog
	cp build/lib/typ/*.lib lib/typ/
	cp build/lib/slow/*.lib lib/slow/
	cp build/verilog/*.v verilog/

pytest: setup
	$(TIMED) pytest $(BIN)/python -m pytest -q

signoff: setup
	$(WITH_VENV) $(TIMED) signoff signoff run signoff/strakel.toml

test: template build extract char pytest signoff

clean:
	rm -rf build
