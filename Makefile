# Rotaxa build and test
PYTHON ?= python3
DESIGN ?= designs/lpf5.toml

.PHONY: all install build synth size netlist layout caps layout-rules element-table test pytest signoff clean

all: install build

# install the packages that Rotaxa imports
install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: synth size netlist layout caps

synth:
	$(PYTHON) -m rotaxa synth $(DESIGN)

size:
	$(PYTHON) -m rotaxa size $(DESIGN)

netlist:
	$(PYTHON) -m rotaxa netlist $(DESIGN)

layout:
	$(PYTHON) -m rotaxa layout $(DESIGN)

caps:
	$(PYTHON) -m rotaxa caps $(DESIGN)

layout-rules:
	$(PYTHON) -m rotaxa layout-rules $(DESIGN)

element-table:
	$(PYTHON) -m rotaxa element-table $(DESIGN) doc/element_table.md

test: pytest layout-rules signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run signoff/lpf5.toml

clean:
	rm -rf build
