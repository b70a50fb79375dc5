# Layout

The one-bit shifter is tiled in Magic from hand-drawn leaf cells. The tiler reads the sizing record, places one leaf instance per finger and per resistor segment, routes the nets and labels the ports. The netlist that LVS compares is written separately by `drainshift netlist` from the same record.

## The cell

The cell's upper part is a deep n-well tied to VDDH. A closed ring of n-taps runs along its edge, and the n-well covers everything inside it except one pocket of isolated p-well. The pocket holds MN1, MI2 and MN2 in one row and is closed by a ring of p-taps that carries the net `pwell`. Beside the pocket sit MO1 and MP1 on the left and MP2 on the right. The two limiters MP3 and MP4 run across the full width above the pocket, MP3 with its drain at the left end towards MP1 and MP4 with its drain at the right end towards MP2.

Outside the deep n-well, MO2 stands in the substrate on the left. A row of p-taps under the deep n-well is the VSS rail that ties the substrate. Below it, RBB is a serpentine of xhigh_po segments from VBB to the p-tap ring. MI1 sits in its own n-well on VDDL at the bottom, more than 4.5 um from the deep n-well (nwell.7).

Neighbouring fingers of a device are mirrored so that they share their source and drain contacts. Sources are strapped on metal1 low in the row and drains high in the row. Everything that leaves the pocket or crosses a tap ring runs on metal2, and the right net crosses above the pocket on metal1.

## Leaf cells

The leaves are in `layout/leaf/`. `layout/leaf/draw.tcl` paints all of them from the kit's rules and saves them, so you can redraw them with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/leaf/draw.tcl

run from the repository's root. The table gives what each leaf draws and what `extract all` and `ext2spice` make of it on its own.

| leaf | device | drawn | Magic extracts |
| --- | --- | --- | --- |
| `nfet_lvt_finger` | sky130_fd_pr__nfet_01v8_lvt | W 1.0, L 0.15 | nfet_01v8_lvt w=1 l=0.15 |
| `nfet_finger` | sky130_fd_pr__nfet_01v8 | W 1.0, L 0.15 | nfet_01v8 w=1 l=0.15 |
| `pfet_finger` | sky130_fd_pr__pfet_01v8 | W 1.0, L 0.15, in n-well | pfet_01v8 w=1 l=0.15 |
| `pfet_lvt_finger` | sky130_fd_pr__pfet_01v8_lvt | W 1.0, L 0.35, in n-well | pfet_01v8_lvt w=1 l=0.35 |
| `limiter` | sky130_fd_pr__pfet_01v8 | W 0.42, L 16, in n-well | pfet_01v8 w=0.42 l=16 |
| `rbb_segment` | sky130_fd_pr__res_xhigh_po_0p35 | 0.35 wide, body 17.34 long | res_xhigh_po_0p35 l=17.5 |
| `ptap_strip` | p-tap unit, 0.48 um square | | no device |
| `ntap_strip` | n-tap unit in n-well, 0.48 um square | | no device |
| `dnwell_ring_side` | one tap unit of the deep n-well edge | | no device |
| `dnwell_ring_corner` | corner of the deep n-well edge | | no device |

Magic reports a poly resistor's l as its uhrpoly body plus 0.16 um. The segment's body is therefore drawn 17.34 um long, so that it extracts with the record's l of 17.5 um. An ngspice operating point with the kit's tt model gives 128.9 kohm per segment at 27 C, so the default eight segments make about 1.03 Mohm.

Each transistor finger has its source contact column on the left and its drain column on the right, both on li1 with one mcon and a metal1 pad, the source pad low and the drain pad high. The gate leaves through a poly pad and contact on top, 0.19 um above an n-channel diffusion and 0.235 um above a p-channel one. The tap units are covered fully by li1 and metal1, so units placed side by side, in columns or in rings stay connected and legal.

## DRC of the leaves on their own

The taps and the resistor segment pass Magic's full DRC alone. The others report only what a lone piece cannot satisfy.

| leaf | rules that flag it alone |
| --- | --- |
| `nfet_lvt_finger`, `nfet_finger` | LU.2, no p-tap within 15 um |
| `pfet_finger`, `pfet_lvt_finger`, `limiter` | nwell.4, an n-well without a tap, and LU.3 |
| `dnwell_ring_side`, `dnwell_ring_corner` | dnwell.2, deep n-well narrower than 3 um, and nwell.5a, an n-well band that only the whole ring closes |

## Running the tiler

Run the tiler from the repository's root.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tile.tcl

`DRAINSHIFT_RECORD` names the sizing record and defaults to `targets/shifter.tcl`. `DRAINSHIFT_OUT` names the output folder and defaults to `build/shifter`. The tiler writes `shifter.mag` there and prints its width, height and area. It reads the record with `lib/drainshift/record.tcl` and places any finger count, any number of limiter rows and any number of resistor segments.

The tiler stops with a message on standard error and exit status 1 when the record is missing or cannot be read, when a device or RBB is absent, or when a device's w or l differs from the size its leaf is drawn with. It reads that size from the leaf's `.mag` file, so a leaf that is redrawn at another size is caught too.

The top cell names its leaves without a folder. Whoever reads it, Magic or `signoff`, must have `layout/leaf` on the search path. The configuration `signoff/shifter.toml` gives it as `mag_path`.

## Ports and labels

The ports are Magic port labels on metal in the top cell, numbered in the order of the subcircuit.

| index | port | layer | where |
| --- | --- | --- | --- |
| 1 | A | metal2 | on the wire from the pocket down to MI1's gate |
| 2 | Y | metal2 | on MO2's drain via |
| 3 | VDDL | metal1 | on the first n-tap beside MI1 |
| 4 | VDDH | metal1 | on the lower left corner of the n-tap ring |
| 5 | VBB | metal1 | on the free end of the last resistor segment |
| 6 | VSS | metal1 | on the first unit of the VSS rail |

The net `pwell` is labelled on metal2 on the wire from the p-tap ring to the first resistor segment, so benches can probe it.

## Checking the cell

`tclsh bin/drainshift tap-ring build/shifter/shifter.mag` runs the project's tap-ring rule, `layout/tap_ring.tcl`, which the top README describes. The deep n-well, its n-tap ring and the pocket's p-tap ring described above are what it looks for.

`signoff run signoff/shifter.toml --only drc,lvs,pex` checks the layout that `build/shifter/shifter.mag` holds against `build/shifter/shifter.spice`. Build both first from the same record, the layout with the tiler and the schematic with `tclsh bin/drainshift netlist targets/shifter.tcl`.
