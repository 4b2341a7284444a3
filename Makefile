# Loire

PYTHON_VERSION ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# Each layout as generator:cell
LAYOUTS := lna_bias:lna_bias lna_gain:lna_gain spiral:inductor2_le

.PHONY: budget equations setup size netlist layout extracted run test pytest signoff check views lock clean

# Set up the virtual environment
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_VERSION) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# Print the receiver budget
budget: setup
	$(PYTHON) -m loire budget

# Print the hand design of Q1 and its networks
equations: setup
	$(PYTHON) -m loire equations

# Search the sizing; SIZE_OPTIONS passes options such as --trials and --jobs
size: setup
	$(PYTHON) -m loire size $(SIZE_OPTIONS)

# Render and netlist the schematics
netlist: setup
	$(PYTHON) -m loire netlist

# Draw the layouts
# Each run gets its own TMPDIR under build/tmp, because the kit's PCell library
# writes its preprocessed modules under fixed names there. The GDS is written
# beside it and moved into place, so two builds at once never share a file.
layout:
	mkdir -p build/gds build/tmp
	scratch=$$(mktemp -d $(CURDIR)/build/tmp/layout.XXXXXX) && \
	for pair in $(LAYOUTS); do \
	  generator=$${pair%%:*}; cell=$${pair#*:}; \
	  TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r loire/layout/$$generator.py -rd out=$$scratch/$$cell.gds \
	    && mv -f $$scratch/$$cell.gds build/gds/$$cell.gds && echo "layout: $$cell -> build/gds/$$cell.gds" \
	    || { rm -rf $$scratch; exit 1; }; \
	done; \
	rm -rf $$scratch

# The spiral cell's own extracted netlist for signoff's pex, from the GDS that make layout drew
extracted: setup
	$(PYTHON) -m loire.spiral_netlist

# Main job: views from the sizing file, then the dc bench at typical
run: netlist layout
	$(PYTHON) -m loire dc

# Tests: pytest, then the whole sign-off run
test: netlist layout extracted
	$(MAKE) pytest
	$(MAKE) signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/lna.toml

check: test

# Copy the generated schematics and netlists to their committed places
views: netlist
	mkdir -p designs/lna/xschem designs/lna/netlist
	cp build/xschem/*.sch build/xschem/*.sym designs/lna/xschem/
	cp build/netlist/*.spice designs/lna/netlist/
	cp build/benches/*.sp benches/

# Copy the locked specification; never run by CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
