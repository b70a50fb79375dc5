# drainshift: build and test the default cell

TCLSH ?= tclsh
TARGET ?= targets/shifter.tcl
CELL ?= shifter
BUILD = build/$(CELL)
LEAVES = $(wildcard layout/leaf/*.mag)
PACKAGE = $(wildcard lib/drainshift/*.tcl) bin/drainshift

.PHONY: all netlist layout test signoff clean

all: netlist layout

netlist: $(BUILD)/$(CELL).spice

layout: $(BUILD)/$(CELL).mag

$(BUILD)/$(CELL).spice: $(TARGET) $(PACKAGE)
	$(TCLSH) bin/drainshift netlist $(TARGET)

$(BUILD)/$(CELL).mag: $(TARGET) $(PACKAGE) layout/tile.tcl $(LEAVES)
	$(TCLSH) bin/drainshift layout $(TARGET)

test:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
