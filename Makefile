# ============================================================================
# Makefile  build, sign-off and tests of the tia cell
# ============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE      ?= /opt/eda/bin/python3
MAGICRC         := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

# nproc counts no more than OMP_NUM_THREADS, which the test driver sets to 1
JOBS    ?= $(shell env -u OMP_NUM_THREADS nproc)

SIZING  := sizer/tia.sizing
# Device tables: the five model corners at 27 C, the slow corner at -40 C
# and the fast one at 125 C; rppd at 27, -40 and 125 C
# (tables/sweep.tcl --list names the same files)
TABLES  := $(foreach stem,tt ff ss sf fs ss_m40 ff_125,$(foreach device,sg13_lv_nmos sg13_lv_pmos,build/tables/$(stem)_$(device).csv)) \
           build/tables/rppd.csv build/tables/rppd_m40.csv build/tables/rppd_125.csv
NETLIST := build/netlist/tia.spice
GDS     := build/layout/tia.gds
LEF     := build/layout/tia.lef

COMPARATOR_SIZING  := sizer/comparator.sizing
COMPARATOR_NETLIST := build/netlist/comparator.spice
COMPARATOR_GDS     := build/layout/comparator.gds

.PHONY: all tables size evaluate netlist layout tia-views comparator-views signoff signoff-comparator test check-guard check-prediction check-stability \
        calibrate oppoint characterise datasheet clean

all: tables size netlist layout signoff signoff-comparator

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------
tables: $(TABLES)

$(TABLES) &: tables/sweep.tcl
	tclsh tables/sweep.tcl --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Sizer: the search, and predictions of the committed sizing
# ----------------------------------------------------------------------------
SIZED       := build/size/tia.sizing
PREDICTIONS := build/evaluate/predictions.csv
SIZER       := $(wildcard sizer/*.tcl) netlist/sizing.tcl netlist/tia.tcl signoff/tia.limits.toml \
               signoff/tia.toml benches/tia/fixture.inc benches/tia/dc.sp benches/tia/pulse.sp \
               sizer/calibration.csv signoff/pending

size: $(SIZED)

$(SIZED): $(SIZER) $(TABLES)
	tclsh sizer/size.tcl

evaluate: $(PREDICTIONS)

$(PREDICTIONS): $(SIZER) $(SIZING) $(TABLES)
	tclsh sizer/size.tcl --evaluate $(SIZING) --out build/evaluate

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
netlist: $(NETLIST) $(COMPARATOR_NETLIST)

$(NETLIST): netlist/tia.tcl netlist/sizing.tcl $(SIZING)
	tclsh netlist/tia.tcl $(SIZING) $@

$(COMPARATOR_NETLIST): netlist/comparator.tcl netlist/sizing.tcl $(COMPARATOR_SIZING)
	tclsh netlist/comparator.tcl $(COMPARATOR_SIZING) $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: $(GDS) $(COMPARATOR_GDS)

$(GDS): layout/tia.tcl layout/common.tcl layout/extblock.py netlist/sizing.tcl $(SIZING)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl < /dev/null
	$(PYTHON_EXE) layout/extblock.py $(GDS)

$(COMPARATOR_GDS): layout/comparator.tcl layout/common.tcl layout/extblock.py netlist/sizing.tcl $(COMPARATOR_SIZING)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null
	$(PYTHON_EXE) layout/extblock.py $(COMPARATOR_GDS)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# The views of one cell, for a fault run whose patch serves that cell only
tia-views: $(NETLIST) $(GDS)

comparator-views: $(COMPARATOR_NETLIST) $(COMPARATOR_GDS)

signoff: netlist layout
	signoff run signoff/tia.toml

signoff-comparator: netlist layout
	signoff run signoff/comparator.toml

check-guard: layout
	$(PYTHON_EXE) checks/guard_ring.py $(GDS)
	$(PYTHON_EXE) checks/guard_ring.py $(COMPARATOR_GDS)

# ----------------------------------------------------------------------------
# Prediction check and calibration of the sizer's margins
# ----------------------------------------------------------------------------
check-prediction: $(TABLES) $(NETLIST)
	tclsh checks/prediction.tcl $(SIZING)

# Loop margins of the extracted netlist of the last whole sign-off, which
# it does not run
check-stability:
	tclsh checks/stability.tcl --jobs $(JOBS)

# Reads the values file of the last whole sign-off and the stability
# check's table, which it does not run, and runs the pulse bench on the
# schematic
calibrate: check-prediction
	tclsh sizer/calibrate.tcl --out sizer/calibration.csv

# ----------------------------------------------------------------------------
# Characterisation and datasheet
# ----------------------------------------------------------------------------
# Dense sweeps on the extracted cell at the five corners, and their plots
characterise: netlist layout
	rm -rf build/characterise
	signoff sim signoff/tia.toml char_dc char_ac char_noise char_pulse --samples 0 --out build/characterise
	tclsh doc/plots.tcl build/characterise/spec doc/figures

# Fills the electrical table from the last whole sign-off, which it does not run
datasheet:
	tclsh doc/electrical.tcl build/signoff/tia/spec/values.csv signoff/tia.toml signoff/pending doc/datasheet.md

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test:
	bash tests/run.sh

# ----------------------------------------------------------------------------
# Operating point of the committed sizing, against the tables
# ----------------------------------------------------------------------------
oppoint: $(NETLIST) $(TABLES)
	mkdir -p build/oppoint
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/oppoint/
	cd build/oppoint && ngspice -b ../../tables/oppoint.sp > tt.log 2>&1
	tclsh tables/oppoint.tcl build/oppoint/tt.log build/tables
