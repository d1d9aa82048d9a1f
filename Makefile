# Relevo: build the library views and run the tests and the sign-off.

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := HVINV_X1 HVTAP HVFILL1 LSXC_X1 LSCA_X1

# Runs a command and prints its stage time, keeping its exit status.
define timed
	@start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all views test pytest signoff lsca-robust update-views clean

all: views

$(PYTHON): pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $(PYTHON)

# The DR1 array is placed from the built cells, so it comes after them.
views: $(PYTHON)
	$(call timed,views,$(PYTHON) -m relevo.build $(CELLS) && $(PYTHON) -m relevo.arrays)

# Committed LEF, Verilog and array schematics are copied from a fresh build. signoff's rebuilt check
# compares the two.
update-views: views
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/cells/*.spice cells/

pytest: $(PYTHON)
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)

signoff: views
	$(call timed,signoff,signoff run signoff/relevo.toml)

# The slow-edge and long-hold benches of LSCA_X1 have no row of the specification, so lsca_robust runs them on
# the extracted cell and judges them.
lsca-robust: $(PYTHON) views
	$(call timed,lsca-robust,$(PYTHON) benches/lsca_robust.py)

test: views pytest signoff lsca-robust

clean:
	rm -rf build
