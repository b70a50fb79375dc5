# drainshift: size, build and test the default cell and the eight-bit tile

TCLSH ?= tclsh
TARGET ?= targets/shifter.tcl

# Read a word's value from a target
target_word = $(shell sed -n 's/^$(1)[[:space:]][[:space:]]*\([A-Za-z0-9_]*\).*/\1/p' $(2) | head -n 1)

# Take the one-bit cell from the target, or from the slice that a tile's
# target names, whose target is targets/SLICE.tcl
SLICE := $(call target_word,slice,$(TARGET))
ifeq ($(SLICE),)
BIT_TARGET = $(TARGET)
TILE_TARGET = targets/shifter8.tcl
else
BIT_TARGET = targets/$(SLICE).tcl
TILE_TARGET = $(TARGET)
endif
CELL ?= $(call target_word,cell,$(BIT_TARGET))
TILE := $(call target_word,cell,$(TILE_TARGET))
BUILD = build/$(CELL)
RECORD = $(BUILD)/record.tcl
LEAVES = $(wildcard layout/leaf/*.mag)
PACKAGE = $(wildcard lib/drainshift/*.tcl) bin/drainshift
CHARACTERISER = $(addprefix lib/drainshift/,characterise.tcl runs.tcl record.tcl netlist.tcl)
CHARACTERISE = build/characterise
JOBS ?= $(shell nproc 2>/dev/null || echo 2)

# Corners of the timing views, as the locked limits name them
LIBDIR = build/lib
CORNERS = tt ss ff
LIBERTY = $(foreach corner,$(CORNERS),$(LIBDIR)/$(corner)/$(CELL).lib)

.PHONY: all netlist layout characterisation sizing views tile datasheet test budget signoff clean

# Remove a report or view whose command failed, so the next make runs it again
.DELETE_ON_ERROR:

# A tile's target builds the tile and the bit that it needs, any other
# target its cell and the tile
ifeq ($(SLICE),)
all: characterisation sizing netlist layout views tile
else
all: tile
endif

netlist: $(BUILD)/$(CELL).spice

layout: $(BUILD)/$(CELL).mag doc/node_capacitance.md

# Sweep the ID tables and the Monte Carlo pairs, then write the report
$(CHARACTERISE)/tables.done: $(BIT_TARGET) $(CHARACTERISER)
	$(TCLSH) bin/drainshift characterise $(BIT_TARGET) -jobs $(JOBS)
	touch $@

$(CHARACTERISE)/pelgrom.done: $(CHARACTERISER)
	$(TCLSH) bin/drainshift pelgrom -jobs $(JOBS)
	touch $@

characterisation: doc/characterisation.md

doc/characterisation.md: $(CHARACTERISE)/tables.done $(CHARACTERISE)/pelgrom.done $(PACKAGE)
	$(TCLSH) bin/drainshift vth $(BIT_TARGET)
	$(TCLSH) bin/drainshift drive $(BIT_TARGET)
	$(TCLSH) bin/drainshift report $(BIT_TARGET)

# Size the cell from its targets, then check the delays by simulation and
# the drawn cell's tap rings
sizing: doc/sizing.md doc/delay_check.md

$(RECORD): $(BIT_TARGET) $(PACKAGE) benches/convert.sp signoff/shifter.limits.toml signoff/shifter.toml signoff/shifter8.limits.toml $(CHARACTERISE)/tables.done $(CHARACTERISE)/pelgrom.done
	$(TCLSH) bin/drainshift size $(BIT_TARGET) -out $(RECORD) -report doc/sizing.md -jobs $(JOBS)

doc/sizing.md: $(RECORD)

doc/delay_check.md: $(RECORD) benches/delay.sp benches/energy.sp $(BUILD)/$(CELL).mag layout/tap_ring.tcl
	$(TCLSH) bin/drainshift check $(RECORD) -layout $(BUILD)/$(CELL).mag -report doc/delay_check.md -jobs $(JOBS)

# Draw and list the sized cell
$(BUILD)/$(CELL).spice: $(RECORD) $(PACKAGE)
	$(TCLSH) bin/drainshift netlist $(RECORD)

$(BUILD)/$(CELL).mag: $(RECORD) $(PACKAGE) layout/tile.tcl layout/primitives.tcl $(LEAVES)
	$(TCLSH) bin/drainshift layout $(RECORD)

# Size the tile's RBB from the bit's record, then list and draw the tile
# layout/bits.tcl draws a tile, as drainshift layout picks it by the
# record's bit count.
TILE_BUILD = build/$(TILE)
TILE_RECORD = $(TILE_BUILD)/record.tcl

tile: $(TILE_RECORD) $(TILE_BUILD)/$(TILE).spice $(TILE_BUILD)/$(TILE).mag

$(TILE_RECORD): $(TILE_TARGET) $(RECORD) $(PACKAGE) signoff/$(CELL).limits.toml signoff/$(TILE).limits.toml
	$(TCLSH) bin/drainshift size $(TILE_TARGET) -bit $(RECORD) -out $(TILE_RECORD) -report doc/tile_sizing.md -jobs $(JOBS)

doc/tile_sizing.md: $(TILE_RECORD)

$(TILE_BUILD)/$(TILE).spice: $(TILE_RECORD) $(PACKAGE)
	$(TCLSH) bin/drainshift netlist $(TILE_RECORD)

$(TILE_BUILD)/$(TILE).mag: $(TILE_RECORD) $(BUILD)/$(CELL).mag $(PACKAGE) layout/bits.tcl layout/primitives.tcl $(LEAVES)
	$(TCLSH) bin/drainshift layout $(TILE_RECORD) -bit $(BUILD)/$(CELL).mag

# Extract the drawn cell and set each node's wiring beside the sizer's estimate
doc/node_capacitance.md: $(BUILD)/$(CELL).mag $(BUILD)/$(CELL).spice $(CHARACTERISE)/tables.done $(RECORD) $(PACKAGE) signoff/$(CELL).toml
	$(TCLSH) bin/drainshift capacitance $(RECORD) -report $@

# Extract the drawn cell once as the timing views' sign-off does, then
# characterise it at each corner of the timing views. The symbol and the
# LEF abstract come from the drawn cell, and the Verilog model takes its
# delays from the libraries.
EXTRACTED = $(LIBDIR)/extracted/$(CELL).spice
SYMBOL = $(BUILD)/$(CELL).sym
ABSTRACT = $(BUILD)/$(CELL).lef
MODEL = $(BUILD)/$(CELL).v

views: $(LIBERTY) $(SYMBOL) $(ABSTRACT) $(MODEL)

$(SYMBOL): $(BUILD)/$(CELL).mag $(BUILD)/$(CELL).spice $(RECORD) $(PACKAGE) layout/symbol.tcl
	$(TCLSH) bin/drainshift symbol $(RECORD)

$(ABSTRACT): $(BUILD)/$(CELL).mag $(BUILD)/$(CELL).spice $(RECORD) $(PACKAGE) layout/lef.tcl layout/area.py
	$(TCLSH) bin/drainshift lef $(RECORD)

$(MODEL): $(LIBERTY) $(RECORD) $(PACKAGE)
	$(TCLSH) bin/drainshift verilog $(RECORD)

$(EXTRACTED): $(BUILD)/$(CELL).mag $(BUILD)/$(CELL).spice signoff/$(CELL)_lib.toml
	signoff extract --to $(LIBDIR)/extracted --out $(LIBDIR)/extracted/signoff signoff/$(CELL)_lib.toml $(CELL)

$(LIBDIR)/%/$(CELL).lib: $(EXTRACTED) $(RECORD) $(PACKAGE) layout/area.py signoff/$(CELL)_lib.toml signoff/$(CELL)_lib.limits.toml
	$(TCLSH) bin/drainshift liberty $(RECORD) -corner $* -extracted $(EXTRACTED) -jobs $(JOBS)

# The tile's symbol and LEF abstract come from its drawn layout. The tile
# has no libraries of its own, so its Verilog model takes the delays of its
# bit, which it holds unchanged.
TILE_SYMBOL = $(TILE_BUILD)/$(TILE).sym
TILE_ABSTRACT = $(TILE_BUILD)/$(TILE).lef
TILE_MODEL = $(TILE_BUILD)/$(TILE).v

tile: $(TILE_SYMBOL) $(TILE_ABSTRACT) $(TILE_MODEL)

$(TILE_SYMBOL): $(TILE_BUILD)/$(TILE).mag $(TILE_BUILD)/$(TILE).spice $(TILE_RECORD) $(PACKAGE) layout/symbol.tcl
	$(TCLSH) bin/drainshift symbol $(TILE_RECORD)

$(TILE_ABSTRACT): $(TILE_BUILD)/$(TILE).mag $(TILE_BUILD)/$(TILE).spice $(TILE_RECORD) $(PACKAGE) layout/lef.tcl layout/area.py
	$(TCLSH) bin/drainshift lef $(TILE_RECORD)

$(TILE_MODEL): $(LIBERTY) $(TILE_RECORD) $(RECORD) $(PACKAGE)
	$(TCLSH) bin/drainshift verilog $(TILE_RECORD) -bit $(RECORD)

# The model and sizer tests read the tables, the samples and the record,
# the junction and tap-ring tests the drawn cell, the Liberty and view
# tests the libraries and the views of the cell and the tile, the pin
# tests both LEF abstracts, and the tile tests the tile's record, netlist
# and layout
test: $(CHARACTERISE)/tables.done $(CHARACTERISE)/pelgrom.done $(RECORD) $(BUILD)/$(CELL).spice $(BUILD)/$(CELL).mag $(LIBERTY) $(SYMBOL) $(ABSTRACT) $(MODEL) $(TILE_RECORD) $(TILE_BUILD)/$(TILE).spice $(TILE_BUILD)/$(TILE).mag $(TILE_SYMBOL) $(TILE_ABSTRACT) $(TILE_MODEL)
	$(TCLSH) tests/all.tcl

# Time one extracted convert transient of each cell on one core at ss, 0 C,
# VDDL 0.45 V, VDDH 1.98 V, for the CI budget (design review, DR18)
TIMING = build/timing

# The one-bit netlist is the timing views' extraction of the same cell.
budget: $(EXTRACTED) $(TILE_BUILD)/$(TILE).mag
	mkdir -p $(TIMING)/extracted
	cp $(EXTRACTED) $(TIMING)/extracted/$(CELL).spice
	signoff extract --to $(TIMING)/extracted --out $(TIMING)/signoff signoff/$(TILE).toml $(TILE)
	for cell in $(CELL) $(TILE); do \
	    (cd $(TIMING) && ngspice -b ../../benches/timing/$$cell.sp > $$cell.log 2>&1) || exit 1; \
	    grep -q '^Transient analysis time' $(TIMING)/$$cell.log || { echo "$(TIMING)/$$cell.log gives no transient time" >&2; exit 1; }; \
	    echo "$$cell:"; grep -E '^(Total elapsed time|Netlist loading time|Transient analysis time)' $(TIMING)/$$cell.log; \
	done

signoff: all
	signoff run signoff/$(CELL).toml
	signoff run signoff/$(TILE).toml
	signoff run signoff/$(CELL)_lib.toml

# Write the datasheet from the records, the libraries and the last sign-off
# runs of the cell and the tile, which make does not track
datasheet: $(RECORD) $(LIBERTY) $(TILE_RECORD)
	$(TCLSH) bin/drainshift datasheet $(RECORD) -tile-record $(TILE_RECORD)

clean:
	rm -rf build
