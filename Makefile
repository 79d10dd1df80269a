PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/mosize.toml
STAGE := scripts/stage

.PHONY: cells lef test signoff check clean

cells:
	$(PYTHON) -m mosizeloop.cli cells

# committed LEF views; signoff's rebuilt check holds them to build/lef
lef: cells
	cp build/lef/mosize.lef build/lef/mosize_tech.lef lef/

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# CI ENTRY
check:
	@$(STAGE) pytest $(PYTHON) -m pytest -q
	@$(STAGE) cells $(MAKE) --no-print-directory cells
	@$(STAGE) signoff signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
