# Relevo: build the library views and run the tests and the sign-off.

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := HVINV_X1 HVINV_X4 HVBUF_X2 HVTIEHI HVTIELO HVTAP HVFILL1 HVFILL2 HVFILL4 LSXC_X1 LSCA_X1
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C
TYPICAL := typ_1p20V_3p30V_25C
export PDK_ROOT ?= /opt/pdk
BLOCK := build/block
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Compiles flow/block_tb.v against a block netlist and the cell models, and passes only on its PASS line.
simulate = iverilog -g2005 -gspecify -o $(BLOCK)/$(2) flow/block_tb.v $(1) $(CELLS:%=build/verilog/%.v) && \
	vvp -n $(BLOCK)/$(2) | tee $(BLOCK)/$(2).txt && grep -q '^PASS' $(BLOCK)/$(2).txt

# Runs a command and prints its stage time, keeping its exit status.
define timed
	@start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all views models liberty supplies kit-comparison test pytest domain-check block-sim block block-run signoff \
	lsca-robust update-views clean

all: views models

$(PYTHON): pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $(PYTHON)

# The DR1 array is placed from the built cells, so it comes after them.
views: $(PYTHON)
	$(call timed,views,$(PYTHON) -m relevo.build $(CELLS) && $(PYTHON) -m relevo.arrays)

# Liberty of each corner from ngspice runs on the netlists that signoff extract writes, and the Verilog models
# with their delays from the typical Liberty
models: views
	$(call timed,extract,signoff extract signoff/relevo.toml $(CELLS) > build/extract.log 2>&1 || \
		{ cat build/extract.log; exit 1; })
	$(call timed,characterise,$(PYTHON) -m relevo.characterise $(CELLS))
	$(MAKE) --no-print-directory liberty supplies

# The block's targets take the views of the last characterisation, so a change to the flow does not run it again.
liberty:
	@test -d build/char || { echo "no characterisation in build/char: make models first" >&2; exit 1; }
	for corner in $(CORNERS); do \
		$(PYTHON) -m relevo.liberty --char build/char --lef build/lef --out build/lib --corner $$corner $(CELLS) \
		|| exit 1; done
	$(PYTHON) -m relevo.verilog --out build --liberty build/lib/relevo_$(TYPICAL).lib $(CELLS)

# signoff does not compare a pin's related supply with the devices on it, so this check stands in
supplies:
	$(PYTHON) -m relevo.supplies $(CORNERS:%=build/lib/relevo_%.lib)

# The row cells beside the kit's nearest cells, from the committed typical Liberty, for doc/cells.rst. A failed
# run leaves no table behind.
kit-comparison: $(PYTHON)
	rm -f build/kit_comparison.rst
	$(PYTHON) -m relevo.kitcompare --ours lib/relevo_$(TYPICAL).lib --kit $(KIT_LIBERTY) \
		> build/kit_comparison.rst.tmp && mv build/kit_comparison.rst.tmp build/kit_comparison.rst

# Committed LEF, Liberty, Verilog, array schematics and the kit comparison are copied from a fresh build.
# signoff's rebuilt check compares the two.
update-views: views models
	cp build/lef/*.lef lef/
	mkdir -p lib && cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/cells/*.spice cells/
	$(MAKE) --no-print-directory kit-comparison
	cp build/kit_comparison.rst doc/runs/

pytest: $(PYTHON)
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)

domain-check: $(PYTHON)
	$(call timed,domain-check,$(PYTHON) -m relevo.domain flow/block.v --views verilog)

# The block's logic through the cell models, before placement
block-sim: views liberty
	$(call timed,block-sim,mkdir -p $(BLOCK) && $(call simulate,flow/block.v,block_tb))

block: views liberty
	$(call timed,block,$(MAKE) --no-print-directory block-run)

# Place and route, GDS, then the domain check and the testbench on the routed netlist
block-run:
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	RELEVO_BLOCK_OUT=$(BLOCK) RELEVO_VIEWS=build RELEVO_CELLS="$(CELLS)" RELEVO_TECH_LEF=$(TECH_LEF) \
		openroad -exit -no_init -threads 1 flow/block.tcl \
		> $(BLOCK)/flow.log 2>&1 || { tail -n 40 $(BLOCK)/flow.log; exit 1; }
	$(PYTHON) flow/merge_gds.py $(BLOCK)/relevo_block.def --tech-lef $(TECH_LEF) \
		--lef build/lef/relevo_site.lef $(CELLS:%=build/lef/%.lef) --gds $(CELLS:%=build/gds/%.gds) \
		--out $(BLOCK)/relevo_block.gds
	$(PYTHON) -m relevo.domain $(BLOCK)/relevo_block_supplies.v --declared flow/block.v --views build/verilog
	$(call simulate,$(BLOCK)/relevo_block.v,routed_tb)

signoff: views models block
	$(call timed,signoff,signoff run signoff/relevo.toml)

# The slow-edge and long-hold benches of LSCA_X1 have no row of the specification, so lsca_robust runs them on
# the extracted cell and judges them.
lsca-robust: $(PYTHON) views
	$(call timed,lsca-robust,$(PYTHON) benches/lsca_robust.py)

test: views models kit-comparison pytest domain-check block-sim block signoff lsca-robust

clean:
	rm -rf build
