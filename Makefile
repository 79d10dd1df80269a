PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/mosize.toml
KITREF := signoff/kitref.toml
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1
STAGE := scripts/stage

.PHONY: cells lef extract lib kitref test signoff check clean

cells:
	$(PYTHON) -m mosizeloop.cli cells

# committed LEF views; signoff's rebuilt check holds them to build/lef
lef: cells
	cp build/lef/mosize.lef build/lef/mosize_tech.lef lef/

# netlists that signoff simulates, for mosize lib to characterise
extract:
	signoff extract $(CONFIG) $$($(PYTHON) -m mosizeloop.cli cells --list)
	signoff extract $(KITREF) $(KIT_CELLS)

# committed Liberty and Verilog; signoff's rebuilt check holds them to build/lib and build/verilog
lib: cells extract
	$(PYTHON) -m mosizeloop.cli lib --config $(CONFIG)
	cp build/lib/mosize_*.lib lib/
	cp build/verilog/mosize.v verilog/

kitref: extract
	$(PYTHON) -m mosizeloop.cli lib --config $(KITREF)

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# CI ENTRY
check:
	@$(STAGE) pytest $(PYTHON) -m pytest -q
	@$(STAGE) cells $(MAKE) --no-print-directory cells
	@$(STAGE) extract $(MAKE) --no-print-directory extract
	@$(STAGE) lib $(PYTHON) -m mosizeloop.cli lib --config $(CONFIG)
	@$(STAGE) lib-kitref $(PYTHON) -m mosizeloop.cli lib --config $(KITREF)
	@$(STAGE) signoff-kitref signoff run $(KITREF)
	@$(STAGE) signoff signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
