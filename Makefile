# simdeltaclock

VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif

.PHONY: all venv lut build netlists lock pytest signoff proof corners test clean

all: venv build

# virtual environment
$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

venv: $(VENV)/done

# gm/ID tables, kept while their key matches
lut: venv
	$(PYTHON) -m simdeltaclock lut

# loop report, netlists, benches and layouts
build: venv lut
	$(PYTHON) -m simdeltaclock loop
	$(PYTHON) -m simdeltaclock build

netlists: venv
	$(PYTHON) -m simdeltaclock build --no-layout

# locked specification files
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# tests, sign-off and open items
pytest: venv
	$(PYTHON) -m pytest

signoff: build
	signoff run signoff/modulator.toml
	signoff run signoff/oscillator.toml

# long form of the sndr bench, two phases at every corner, on the schematic
corners: build
	$(PYTHON) -m simdeltaclock.bench.corners

# predicted SNDR against the last sign-off run
proof: venv
	$(PYTHON) -m simdeltaclock proof-sndr

test: build pytest signoff proof
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
