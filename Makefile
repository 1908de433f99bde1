PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS ?=
# ubm_dh holds the tap and fill cells so far; its logic cells come with the retargeter
DH_CELLS ?= tap_1 fill_1 fill_2 fill_4 fill_8

.PHONY: all venv build views test kitrules pinaccess signoff check clean

# runs a part and prints its time, keeping its exit status
timed = start=$$(date +%s); $(1); status=$$?; echo "part $@: $$(( $$(date +%s) - start )) s"; exit $$status

all: build

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

venv: $(PY)

# GDS, LEF, CDL and Verilog of every cell into build/
build: $(PY)
	@$(call timed,$(PY) -m ubmorph build $(CELLS) && $(PY) -m ubmorph build $(DH_CELLS) --templates dh)

# copy the rebuilt LEF, CDL and Verilog over the committed views
views: build
	$(PY) -m ubmorph views

test: $(PY)
	@$(call timed,$(PY) -m pytest -q)

# kit rules that the signoff decks do not code as written (licon.9, licon.15)
kitrules: build
	@$(call timed,$(PY) -m ubmorph kitrules build/gds/*.gds)

# every logic cell between kit cells in four orientations, through OpenROAD's pin access and detailed routing
pinaccess: build
	@$(call timed,$(PY) -m ubmorph pinaccess build/lef/*.lef)

signoff: build
	@$(call timed,signoff run signoff/ubmorph.toml)

check: test kitrules pinaccess signoff

clean:
	rm -rf build
