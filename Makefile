# ============================================================================
# Makefile  build, sign-off and tests of the tia cell
# ============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE      ?= /opt/eda/bin/python3
MAGICRC         := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

SIZING  := sizer/tia.sizing
NETLIST := build/netlist/tia.spice
GDS     := build/layout/tia.gds
LEF     := build/layout/tia.lef

.PHONY: all netlist layout signoff test check-guard oppoint clean

all: netlist layout signoff

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
netlist: $(NETLIST)

$(NETLIST): netlist/tia.tcl netlist/sizing.tcl $(SIZING)
	tclsh netlist/tia.tcl $(SIZING) $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/tia.tcl layout/extblock.py netlist/sizing.tcl $(SIZING)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl < /dev/null
	$(PYTHON_EXE) layout/extblock.py $(GDS)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
signoff: netlist layout
	signoff run signoff/tia.toml

check-guard: layout
	$(PYTHON_EXE) checks/guard_ring.py $(GDS)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test:
	bash tests/run.sh

# ----------------------------------------------------------------------------
# Operating point of the hand sizing
# ----------------------------------------------------------------------------
oppoint: $(NETLIST)
	mkdir -p build/oppoint
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/oppoint/
	cd build/oppoint && ngspice -b ../../tables/oppoint.sp > tt.log 2>&1
