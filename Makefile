# drainshift: build and test the default cell

TCLSH ?= tclsh
TARGET ?= targets/shifter.tcl
CELL ?= shifter
BUILD = build/$(CELL)
LEAVES = $(wildcard layout/leaf/*.mag)
PACKAGE = $(wildcard lib/drainshift/*.tcl) bin/drainshift
CHARACTERISE = build/characterise
JOBS ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: all netlist layout characterisation test signoff clean

all: netlist layout characterisation

netlist: $(BUILD)/$(CELL).spice

layout: $(BUILD)/$(CELL).mag

$(BUILD)/$(CELL).spice: $(TARGET) $(PACKAGE)
	$(TCLSH) bin/drainshift netlist $(TARGET)

$(BUILD)/$(CELL).mag: $(TARGET) $(PACKAGE) layout/tile.tcl $(LEAVES)
	$(TCLSH) bin/drainshift layout $(TARGET)

characterisation: doc/characterisation.md

# Sweep the ID tables and the Monte Carlo pairs, then write the report
$(CHARACTERISE)/tables.done: $(TARGET) $(PACKAGE)
	$(TCLSH) bin/drainshift characterise $(TARGET) -jobs $(JOBS)
	touch $@

$(CHARACTERISE)/pelgrom.done: $(PACKAGE)
	$(TCLSH) bin/drainshift pelgrom -jobs $(JOBS)
	touch $@

doc/characterisation.md: $(CHARACTERISE)/tables.done $(CHARACTERISE)/pelgrom.done
	$(TCLSH) bin/drainshift vth $(TARGET)
	$(TCLSH) bin/drainshift drive $(TARGET)
	$(TCLSH) bin/drainshift report $(TARGET)

# The model tests read the tables and samples
test: $(CHARACTERISE)/tables.done $(CHARACTERISE)/pelgrom.done
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
