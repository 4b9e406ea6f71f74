# Rotaxa build and test
PYTHON ?= python3
DESIGN ?= designs/lpf5.toml

.PHONY: all install synth element-table test pytest signoff clean

all: install synth

# install the packages that Rotaxa imports
install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

synth:
	$(PYTHON) -m rotaxa synth $(DESIGN)

element-table:
	$(PYTHON) -m rotaxa element-table $(DESIGN) doc/element_table.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run signoff/lpf5.toml

clean:
	rm -rf build
