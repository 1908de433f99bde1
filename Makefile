PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS ?=
# ubm_dh holds the tap and fill cells so far; its logic cells come with the retargeter
DH_CELLS ?= tap_1 fill_1 fill_2 fill_4 fill_8

.PHONY: all venv build views test licon9 signoff check clean

all: build

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

venv: $(PY)

# GDS, LEF, CDL and Verilog of every cell into build/
build: $(PY)
	$(PY) -m ubmorph build $(CELLS)
	$(PY) -m ubmorph build $(DH_CELLS) --templates dh

# copy the rebuilt LEF, CDL and Verilog over the committed views
views: build
	$(PY) -m ubmorph views

test: $(PY)
	$(PY) -m pytest -q

# poly contacts against psdm, a kit rule that neither signoff deck checks
licon9: build
	$(PY) -m ubmorph licon9 build/gds/*.gds

signoff: build
	signoff run signoff/ubmorph.toml

check: test licon9 signoff

clean:
	rm -rf build
