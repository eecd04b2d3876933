# =============================================================================
# Makefile                 build, tests and sign-off of crescent-cells
# =============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold sky130A)
endif

# Magic 8.3 ends with a segmentation fault when HOME is unset or empty, as
# under env -i, so it gets a scratch folder inside build/.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p build/home)
endif

# KLayout's Python module comes with $PYTHON_EXE; python3 stands in when
# it is unset, as under env -i.
ifeq ($(strip $(PYTHON_EXE)),)
export PYTHON_EXE := python3
endif

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH   := tclsh
CONFIGS := primitives lna
LIBRARY := $(wildcard lib/*.tcl)

# guard rings: top cell of build/gds/TOP.gds, device, ring net
RINGS   := crescent_ring_crescent_mos_n_w5_nf8_l0p15,cell:crescent_mos_n_w5_nf8_l0p15,B

.PHONY: all build layouts check-tests check-spiral check-rings pex signoff test clean

all: build signoff

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

build: layouts

layouts: build/primitives.cells

build/primitives.cells: $(LIBRARY) primitives/build.tcl
	$(MAGIC) primitives/build.tcl < /dev/null

# -----------------------------------------------------------------------------
# Own tests
# -----------------------------------------------------------------------------

check-tests: build
	$(TCLSH) tests/all.tcl

# Stands in for the spiral_r row, which Magic's extraction cannot hold.
check-spiral: build
	$(TCLSH) tools/spiral_r_check.tcl $$(grep '^crescent_spiral_' build/primitives.cells)

check-rings: build
	@for ring in $(RINGS); do \
	    set -- $$(echo $$ring | tr , ' '); \
	    echo "== ring of $$2 in $$1"; \
	    $(PYTHON_EXE) tools/ring_check.py build/gds/$$1.gds $$1 --device $$2 --net $$3 || exit 1; \
	done

# -----------------------------------------------------------------------------
# Own R and C extraction
# -----------------------------------------------------------------------------
# build/pex/CELL.spice and CELL.spirals from build/gds/CELL.gds. The sizing
# file gives the spirals that the layout must hold, the schematic the port
# order, and PEX_LUMP_CELL the nets to be written without R (a generated
# name's # must be written \# here).

PEX_TOOL          := tools/pex.tcl tools/pex_magic.tcl netlist/pex.tcl models/spiral_model.tcl
PEX_SPIRALS_lna   := lna/sizing.out
PEX_SCHEMATIC_lna := lna/lna.spice
PEX_LUMP_lna      :=

pex: build/pex/lna.spice

.SECONDEXPANSION:
build/pex/%.spice: build/gds/%.gds $(PEX_TOOL) $(LIBRARY) $$(PEX_SPIRALS_$$*) $$(PEX_SCHEMATIC_$$*)
	$(TCLSH) tools/pex.tcl --gds $< --cell $* --spirals $(PEX_SPIRALS_$*) \
	    --schematic $(PEX_SCHEMATIC_$*) --lump "$(PEX_LUMP_$*)" --out $@

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

signoff: build
	@for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || exit 1; \
	done

test: check-tests check-spiral check-rings signoff

clean:
	rm -rf build
