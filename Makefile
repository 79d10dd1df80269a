PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/mosize.toml
KITREF := signoff/kitref.toml
ALU := signoff/alu.toml
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1
STAGE := scripts/stage
MOSIZE := $(PYTHON) -m mosizeloop.cli
STAMP := build/stamp

DRAW_SOURCES := $(wildcard cells/*/*) $(wildcard mosizeloop/pcells/*.py) \
	$(addprefix mosizeloop/,build.py lef.py sizing.py template.py kit.py)
LIB_SOURCES := $(wildcard mosizeloop/*.py) $(wildcard signoff/*.toml) $(wildcard lef/*.lef)

.PHONY: all install cells extract views kitref lef lib test rows signoff check clean

all: views block

# INSTALL
# The mosize command runs the checkout that the package was installed from, so a package installed
# from another checkout is installed again from this one.
INSTALLED_HERE := import pathlib, sys, pytest, klayout.db, mosizeloop; \
	sys.exit(pathlib.Path(mosizeloop.__file__).resolve().parent != pathlib.Path("$(CURDIR)/mosizeloop").resolve())

install:
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
		|| { echo "make: $(PYTHON) is $$($(PYTHON) --version 2>&1); mosizeloop needs Python 3.11 (make PYTHON=...)"; exit 1; }
	@$(PYTHON) -I -c '$(INSTALLED_HERE)' 2>/dev/null \
		|| PIP_DISABLE_PIP_VERSION_CHECK=1 $(STAGE) install $(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"

# VIEWS UNDER build/
cells: $(STAMP)/cells
extract: $(STAMP)/extract
views: $(STAMP)/views
kitref: $(STAMP)/kitref

$(STAMP)/cells: $(DRAW_SOURCES) | install
	@$(STAGE) cells $(MOSIZE) cells
	@mkdir -p $(@D) && touch $@

# netlists that signoff simulates, for mosize lib to characterise
# a cell drawn alone by mosize cells is newer than the stamp, and is extracted again
$(STAMP)/extract: $(STAMP)/cells $(CONFIG) $(KITREF) $(wildcard build/gds/*.gds build/cdl/*.cdl)
	@$(STAGE) extract bash -c 'signoff extract $(CONFIG) $$($(MOSIZE) cells --list) && signoff extract $(KITREF) $(KIT_CELLS)'
	@touch $@

$(STAMP)/views: $(STAMP)/extract $(LIB_SOURCES) $(wildcard build/extracted/*.spice)
	@$(STAGE) lib $(MOSIZE) lib --config $(CONFIG)
	@touch $@

$(STAMP)/kitref: $(STAMP)/extract $(LIB_SOURCES) $(wildcard build/extracted/*.spice)
	@$(STAGE) lib-kitref $(MOSIZE) lib --config $(KITREF)
	@touch $@

# COMMITTED VIEWS
# signoff's rebuilt check holds lef/, lib/ and verilog/ to the views under build/
lef: $(STAMP)/cells
	cp build/lef/mosize.lef build/lef/mosize_tech.lef lef/

lib: $(STAMP)/views
	cp build/lib/mosize_*.lib lib/
	cp build/verilog/mosize.v verilog/

# THE ALU'S SYNTHESES
# ours on the slow Liberty into build/alu/, the kit's No.2 and No.3 sets into build/alu_stdcell2/ and 3/
BLOCK_FLOW := block/rtl/alu.v block/flow/synth.tcl block/flow/fanout.tcl \
	$(addprefix mosizeloop/,synthesis.py netlist.py liberty.py logic.py kit.py)
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BLOCK_OURS := lib/mosize_ss_0p3325V_m40C.lib lef/mosize_tech.lef lef/mosize.lef $(KIT_STDCELL)/lef/sg13g2_tech.lef
BLOCK_KIT := block/flow/rdff_1_register.v $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	$(addprefix $(KIT_STDCELL)/lef/,sg13g2_tech.lef sg13g2_stdcell.lef)

.PHONY: block
block: $(STAMP)/block_mosize $(STAMP)/block_stdcell2 $(STAMP)/block_stdcell3

$(STAMP)/block_mosize: $(BLOCK_FLOW) $(BLOCK_OURS) | install
	@$(STAGE) block-mosize $(PYTHON) -m mosizeloop.synthesis mosize
	@mkdir -p $(@D) && touch $@

$(STAMP)/block_stdcell%: $(BLOCK_FLOW) $(BLOCK_KIT) | install
	@$(STAGE) block-stdcell$* $(PYTHON) -m mosizeloop.synthesis stdcell$*
	@mkdir -p $(@D) && touch $@

# TESTS AND SIGN-OFF
test: install block
	$(PYTHON) -m pytest -q

# signoff places headsw_8 between upright taps and in 6.72 um rows whose lower row is upright, while the
# block flips that row, so the kit's deck runs on our own placement of the block's flips in its stead
rows: $(STAMP)/cells
	@$(STAGE) rows $(PYTHON) -m mosizeloop.rows

signoff: $(STAMP)/views
	signoff run $(CONFIG)

# the block's early run judges the synthesised netlist's constraints, which the whole run can't reach
# before the block is placed and routed
# pytest keeps mostly one core busy, so our own sign-off runs beside it, rows and the kit's sign-off,
# and its log is printed once it ends. It runs in a process group of its own, which the trap ends on an
# interrupt, since a background job would ignore one.
check: $(STAMP)/views $(STAMP)/kitref block
	@status=0; \
	setsid $(STAGE) signoff signoff run $(CONFIG) > build/signoff.log 2>&1 & ours=$$!; \
	trap 'kill -- -$$ours 2>/dev/null; exit 130' INT TERM; \
	$(STAGE) pytest $(PYTHON) -m pytest -q || status=1; \
	$(STAGE) rows $(PYTHON) -m mosizeloop.rows || status=1; \
	$(STAGE) signoff-kitref signoff run $(KITREF) || status=1; \
	wait $$ours || status=1; \
	cat build/signoff.log; \
	$(STAGE) signoff-alu-early signoff run $(ALU) --early build/alu/synth.v || status=1; \
	$(STAGE) signoff-alu signoff run $(ALU) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
