# Relevo: build the library views and run the tests and the sign-off.

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := HVINV_X1 HVTAP HVFILL1 LSXC_X1
SCHEMATIC_ONLY := LSCA_X1

# Runs a command and prints its stage time, keeping its exit status.
define timed
	@start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all views test pytest signoff lsca-schematic update-views clean

all: views

$(PYTHON): pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $(PYTHON)

# The DR1 array is placed from the built cells, so it comes after them. Cells without a layout yet get their
# Verilog model alone.
views: $(PYTHON)
	$(call timed,views,$(PYTHON) -m relevo.build $(CELLS) && $(PYTHON) -m relevo.arrays \
		&& $(PYTHON) -m relevo.verilog $(SCHEMATIC_ONLY))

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

# LSCA_X1 has no layout yet, so its locked rows run on the schematic. signoff sim exits non-zero when a row
# that gates is missed. The slow-edge and long-hold benches have no row, so lsca_robust judges them.
LSCA_BENCHES := lsca_convert lsca_startup lsca_idle lsca_vddl_off
lsca-schematic: $(PYTHON)
	$(call timed,lsca-schematic,signoff sim signoff/lsca_schematic.toml $(LSCA_BENCHES) --schematic \
		--out build/signoff/lsca_schematic && $(PYTHON) benches/lsca_robust.py)

test: views pytest signoff lsca-schematic

clean:
	rm -rf build
