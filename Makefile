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
CONFIGS := primitives lna comparator
LIBRARY := $(wildcard lib/*.tcl)
LNA_LAYOUT := lna/layout.tcl lna/write_gds.tcl lna/sizes.tcl lna/sizing.out lna/lna.spice lna/bias.spice

# guard rings: top cell of build/gds/TOP.gds, device, ring net
RINGS   := crescent_ring_crescent_mos_n_w5_nf8_l0p15,cell:crescent_mos_n_w5_nf8_l0p15,B \
           lna,cell:lna_m1,vss

.PHONY: all build layouts check-tests check-spiral check-rings check-keepout check-offset-prediction pex lna-parasitics lna-parasitics-rc lna-schematic lna-figure comparator-sizing signoff test clean

all: build signoff

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

build: layouts

layouts: build/primitives.cells build/gds/lna.gds

build/primitives.cells: $(LIBRARY) primitives/build.tcl
	$(MAGIC) primitives/build.tcl < /dev/null

# Both write cells into build/mag, so the LNA waits for the primitives. Its
# GDS is written in a Magic session of its own (see lna/write_gds.tcl).
build/gds/lna.gds: $(LIBRARY) $(LNA_LAYOUT) build/primitives.cells
	$(MAGIC) lna/layout.tcl < /dev/null
	$(MAGIC) lna/write_gds.tcl < /dev/null

# -----------------------------------------------------------------------------
# Own tests
# -----------------------------------------------------------------------------

# The netlist that signoff extract writes, which the layout's tests read.
build/extracted/lna.spice: build/gds/lna.gds signoff/lna.toml lna/lna.spice lna/bias.spice
	signoff extract signoff/lna.toml lna

check-tests: build build/extracted/lna.spice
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

# Spiral keep-out on the built LNA. The layers are sky130's met5 and its
# resistor marker, and 81/14 is the tap-density ID marker that Magic adds to
# a top cell over 500 um across, which is no drawn shape.
KEEPOUT := --cell lna --spirals 3 --winding 72/20 --marker 72/13 --ignore 81/14

check-keepout: build/gds/lna.gds
	$(PYTHON_EXE) tools/spiral_keepout.py build/gds/lna.gds $(KEEPOUT)

# The layout's C at the RF nodes for lna/sizing.tcl. Not part of the build:
# a re-centred sizing is committed with the run that measured it.
lna-parasitics: build/extracted/lna.spice
	$(TCLSH) tools/lna_parasitics.tcl build/extracted/lna.spice lna/spirals.list lna/parasitics.out

# The same from the own R and C netlist, with the RF paths' wire R.
lna-parasitics-rc: build/pex/lna.spice
	$(TCLSH) tools/lna_parasitics.tcl --pex build/pex/lna.spice build/pex/lna.spirals lna/parasitics.out

# The LNA rows on the schematic, and the floorplan picture of
# doc/lna_layout.md. Neither is part of the build. The sizing is centred on
# the layout, so rows missed on the schematic do not stop the target.
lna-schematic:
	-signoff sim lna/schematic.toml rf --schematic
	-signoff sim lna/schematic.toml iip3 --schematic

lna-figure: build/gds/lna.gds
	$(PYTHON_EXE) tools/render_layout.py build/gds/lna.gds lna doc/lna_layout.png 900 500

# The comparator's sizing. Not part of the build: sizing.out is committed,
# and tests/comparator_sizing.test holds a fresh run and the schematic to it.
comparator-sizing:
	$(TCLSH) comparator/strongarm/sizing.tcl

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

signoff: build
	@for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || exit 1; \
	done

# The offset sigma that the comparator's sizing predicts against the
# Monte Carlo of its signoff run.
check-offset-prediction: signoff
	python3 tools/offset_prediction.py --sizing comparator/strongarm/sizing.out \
	    --values build/signoff/comparator/spec/values.csv

test: check-tests check-spiral check-rings check-keepout signoff check-offset-prediction

clean:
	rm -rf build
