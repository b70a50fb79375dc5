# Layout

The one-bit shifter is tiled in Magic from hand-drawn leaf cells. The tiler reads the sizing record, places one leaf instance per finger, per stage of a stacked finger and per resistor segment, routes the nets and labels the ports. The netlist that LVS compares is written separately by `drainshift netlist` from the same record. The tiler draws the limited load structure, in which each cross-coupled load MP1 and MP2 draws its current through a limiter, MP3 or MP4, whose gate is tied to VSS.

The tiler is three files. `layout/primitives.tcl` holds the drawing primitives, which paint rectangles, contacts and wires, place leaves, draw and strap rows of mirrored fingers, and draw the limiter rows. `layout/tile.tcl` holds the floorplan of the one-bit cell, and `layout/bits.tcl` the floorplan of a tile of several bits, such as the eight-bit tile `shifter8`. Both source the primitives. `drainshift layout` runs the second for a record whose `bits` is more than 1.

## The cell

The cell's upper part is a deep n-well tied to VDDH. A closed ring of n-taps runs along its edge, and the n-well covers everything inside it except one pocket of isolated p-well, which a ring of p-taps on the net `pwell` closes. The pocket holds two rows. The pull-downs MN1 and MN2 stand side by side in the upper row, and the input NMOS MI2 lies under them in the lower row. The output PMOS MO1 and both loads, MP1 and MP2, stand left of the pocket in the pull-downs' band, in that order from the left, so that the left net reaches every gate that it drives within the band and the right net crosses only MN1 to reach its load and MP1's gate.

A and abar drop between MN1 and MN2. A joins MN1's gates to MI2's, and abar joins MI2's drains to MN2's gates, each on a metal2 wire a few microns long. One metal2 drop at the pocket's left edge ties the sources of both rows to the VSS rail. The left net runs on a metal3 track over MP2, MP1 and MO1 to MO2, and the right net runs on metal1 above the pocket to MP2's drain and MP1's gate. The node capacitance report gives what each switching node carries after extraction.

The limiters fill the deep n-well above that band, MP3 below MP4. The netlist lists every finger and every stage of a limiter as a device of its own, and the tiler draws each on its own row, so a limiter of four fingers of three stages takes twelve rows. The stages of a finger lie in neighbouring rows. Each stage is turned the other way from the one before, so that a short li1 link at one end joins its source to the next stage's drain, and no two stages share a contact column. The first stage's drain joins a metal1 bus. MP3's bus runs down the left side and drops straight onto MP1's source. MP4's bus runs down the right side and jogs left above the pocket on metal1. It drops between MP1 and MP2 on metal2, under the right net's run, onto MP2's source. The limiter gates are joined by an li1 line that crosses every row at the middle of its gate and is tied to VSS at the top left. The last stage's source reaches the n-tap ring on li1, under the buses. A column of n-taps right of the MP4 bus keeps the right ends of long rows within 15 um of a tap (LU.3).

Outside the deep n-well, the output NMOS MO2 stands in the substrate at its left edge, beside MO1. A row of p-taps under the deep n-well is the VSS rail that ties the substrate. MI1 sits in its own n-well on VDDL straight under the pocket, 4.5 um below the deep n-well (nwell.7), so that A drops to its gates directly. abar turns right as soon as it leaves the pocket and drops to MI1's drains a few microns apart from A. RBB lies under MI1 as a serpentine of xhigh_po segments. The head of its first segment lies under the lower left corner of the p-tap ring, so the only wires that reach the resistor are the `pwell` wire from the ring and VBB.

Neighbouring fingers of a device are mirrored so that they share their source and drain contacts, and each row starts with the contact column that the netlist writer's device table names. The drain and source areas that the netlist gives each finger are therefore the ones drawn. Sources are strapped on metal1 low in the row and drains high in the row. The source and drain pads of a 0.42 um finger overlap in height, so the output inverter's rows are strapped outside the row instead, the sources below it and the drains above it, and each row's gate is contacted past its outer end. Everything that leaves the pocket or crosses a tap ring runs on metal2 or metal3. The left net reaches MO1 and MO2 on a metal3 track and MP2 on metal2, and the right net crosses above the pocket on metal1. Y runs on metal2 from MO1's drains down to MO2's.

## Leaf cells

The leaves are in `layout/leaf/`. `layout/leaf/draw.tcl` paints all of them from the kit's rules and saves them, so you can redraw them with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/leaf/draw.tcl

run from the repository's root. A transistor leaf is named after its device and its drawn W x L, with p for the decimal point. The table gives what each leaf draws and what `extract all` and `ext2spice` make of it on its own.

| leaf | device | drawn | Magic extracts | used by |
| --- | --- | --- | --- | --- |
| `nfet_lvt_1x0p5` | sky130_fd_pr__nfet_01v8_lvt | W 1.0, L 0.5 | nfet_01v8_lvt w=1 l=0.5 | MN1, MN2, MI2 |
| `nfet_lvt_finger` | sky130_fd_pr__nfet_01v8_lvt | W 1.0, L 0.15 | nfet_01v8_lvt w=1 l=0.15 | the tap-ring rule's test cell |
| `nfet_0p42x0p15` | sky130_fd_pr__nfet_01v8 | W 0.42, L 0.15 | nfet_01v8 w=0.42 l=0.15 | MO2 |
| `pfet_1x0p15` | sky130_fd_pr__pfet_01v8 | W 1.0, L 0.15, in n-well | pfet_01v8 w=1 l=0.15 | MP1, MP2 |
| `pfet_0p42x0p15` | sky130_fd_pr__pfet_01v8 | W 0.42, L 0.15, in n-well | pfet_01v8 w=0.42 l=0.15 | MO1 |
| `pfet_0p42x8` | sky130_fd_pr__pfet_01v8 | W 0.42, L 8.0, in n-well | pfet_01v8 w=0.42 l=8 | each stage of MP3 and MP4 |
| `pfet_lvt_1x0p35` | sky130_fd_pr__pfet_01v8_lvt | W 1.0, L 0.35, in n-well | pfet_01v8_lvt w=1 l=0.35 | MI1 |
| `rbb_segment` | sky130_fd_pr__res_xhigh_po_0p35 | 0.35 wide, body 17.34 long | res_xhigh_po_0p35 l=17.5 | RBB |
| `ptap_strip` | p-tap unit, 0.48 um square | | no device | pocket ring, VSS rail |
| `ntap_strip` | n-tap unit in n-well, 0.48 um square | | no device | MI1's VDDL taps, the n-tap column |
| `dnwell_ring_side` | one tap unit of the deep n-well edge | | no device | n-tap ring |
| `dnwell_ring_corner` | corner of the deep n-well edge | | no device | n-tap ring |

Magic gives a lone finger ad and as of 0.28 x W and pd and ps of 2 x (0.28 + W), the figures that the netlist writer uses for a contact column at the end of a row. A limiter stage therefore extracts with ad and as of 0.1176 and pd and ps of 1.4.

Magic reports a poly resistor's l as its uhrpoly body plus 0.16 um. The segment's body is therefore drawn 17.34 um long, so that it extracts with the record's l of 17.5 um. An ngspice operating point with the kit's tt model at 27 C gives 100.6 kohm for one segment with 0.4 V across it and its body at the low end.

Each transistor finger has its source contact column on the left and its drain column on the right, both on li1 with one mcon and a metal1 pad, the source pad low and the drain pad high. The gate leaves through a poly pad and contact on top, 0.19 um above an n-channel diffusion and 0.235 um above a p-channel one. Where a gate is longer than the 0.43 um pad, its poly still runs 0.13 um past the diffusion (poly.8). An n-well round a 0.42 um finger keeps 0.21 um of margin, so that it is 0.84 um wide (nwell.1). The tap units are covered fully by li1 and metal1, so units placed side by side, in columns or in rings stay connected and legal.

## DRC of the leaves on their own

The taps and the resistor segment pass Magic's full DRC alone. The others report only what a lone piece cannot satisfy.

| leaf | rules that flag it alone |
| --- | --- |
| every `nfet_` leaf | LU.2, no p-tap within 15 um |
| every `pfet_` leaf | nwell.4, an n-well without a tap, and LU.3 |
| `dnwell_ring_side`, `dnwell_ring_corner` | dnwell.2, deep n-well narrower than 3 um, and nwell.5a, an n-well band that only the whole ring closes |

## Running the tiler

You normally run the tiler through the command line, which checks the record first and keeps Magic's output in `tile.log` beside the layout.

    tclsh bin/drainshift layout build/shifter/record.tcl

To run it in Magic directly, start it from the repository's root.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tile.tcl

`DRAINSHIFT_RECORD` names the sizing record and defaults to `targets/shifter.tcl`. `DRAINSHIFT_OUT` names the output folder and defaults to `build/shifter`. The tiler writes `shifter.mag` there and prints the width, height and area of its drawn layers. It reads the record with `lib/drainshift/record.tcl` and each row's first contact column from the device table in `lib/drainshift/netlist.tcl`.

The tiler places any finger count of MN1, MN2, MI1, MI2, MO1 and MO2, any number of fingers and of stages for the limiters, and any number of resistor segments. The present floorplan, with its supply straps and metal4 pins, was checked clean in DRC, LVS and the LEF abstract's check (`signoff run --only drc,lvs,lef` on a configuration per record), in the tap-ring rule and in the pin test of `drainshift pins` on five records at the ends of these ranges. One has every count at its least, one every count at its greatest, and the other three mix them, a wide MN1 against one MN2 finger, the reverse, and wide input devices beside narrow pull-downs. Three of them give RBB one segment and two give it 20, so VBB's strap was drawn at both ends of the resistor. The first run stopped on the wide MN1 of 24 fingers with one segment, because A's pin came over the resistor's right end and VBB's strap had no other place. VBB's stack now moves left on metal1 there, and the record passed.

| device | fingers checked |
| --- | --- |
| MN1, MN2 | 1 to 24 |
| MI1, MI2 | 1 to 16 |
| MO1, MO2 | 1 to 4 |
| MP3, MP4 | 1 to 4, each a stack of 1 to 3 stages |
| RBB | 1 to 20 segments |

MP1 and MP2 are drawn as one finger each.

The tiler stops with a one-line message on standard error and exit status 1 when the record is missing or cannot be read, when a device or RBB is absent, or when no leaf is drawn with a device's kind, w and l. It finds each finger's leaf by the kind and size that it reads from the leaves' `.mag` files, so a leaf that is redrawn at another size is caught too. It also stops when MP1 or MP2 has more than one finger, when MP3 and MP4 differ in size, when a stacked limiter is shorter than 0.7 um, and when the device table starts a row of MI1, MI2, MN1, MN2, MP1 or MP2 with another column than the floorplan is routed for.

A record with the bypassed load structure is refused too. The netlist writer keeps that structure only for the load study's records, which are never drawn.

The top cell names its leaves without a folder. Whoever reads it, Magic or `signoff`, must have `layout/leaf` on the search path. The configuration `signoff/shifter.toml` gives it as `mag_path`.

## The eight-bit tile

The tile places its bits side by side as slices of one deep n-well, which one closed ring of n-taps on VDDH edges. One pocket of isolated p-well runs under every slice, and one ring of p-taps on the net `pwell` closes it. One resistor ties that ring to VBB, so every bit's p-well sits behind the same RBB.

Each slice stacks its devices from the bottom up. In the pocket, MI2 lies in the lower row and MN1 and MN2 side by side above it, with A and abar dropping between them as in the one-bit cell. Above the pocket, a band of n-well holds MP1 over MN1, MP2 over MN2 and MO1 between them. MP2 is drawn with its drain on the left, so that its source lies under the MP4 bus. The limiter rows fill the deep n-well above the band. A column of n-taps between each slice and the next runs down from the top of the ring to the band. Each limiter's last stage reaches the column beside it on li1, and MO1's source reaches its slice's column on metal3.

The left net rises from MN1's drains to MP1's drain, and a metal3 track at the top of the band takes it to MO1's and MP2's gates. A metal3 line drops from the track to MO2, below the deep n-well. The right net rises from MN2's drains and crosses the band on metal1 above the gate contacts, to MP1's gate and MP2's drain. Where MN2 starts under MO1's vias or right of MP2's drain, its riser jogs on metal2 over the p-tap ring. Y drops on metal2 from MO1's drains to MO2's, between the left net's riser and A.

Outside the deep n-well, each slice's MO2 stands in the substrate above the VSS rail of p-taps, with its gate contact under the left net's riser. Every slice's MI1 sits in one n-well on VDDL, 4.5 um below the deep n-well (nwell.7), with two VDDL taps beside it. A metal1 rail joins MI1's sources and the taps from end to end. The sources of each pocket drop to the VSS rail on metal2 at the slice's left edge, and the limiter gates of every slice join on a metal2 line at the top that runs down to the rail left of the deep n-well. RBB lies under the first slice's MI1, and the `pwell` wire drops to its head from the p-tap ring's lower left corner.

The tiler plans each slice from the reach of all of its parts: the band's buses and column, the pocket's rows and the input inverter and output NMOS below. The widest of these, on the ring's grid, sets the pitch, so a slice of any finger count clears the next. It prints the tile's width, height and area, and the area per bit. For the sized record the tile measures 97.44 x 23.53 um, 2292.8 um2, or 286.6 um2 per bit against the one-bit cell's 626.5 um2, both as Magic reads their drawn layers (`make` on the sized records of this commit).

The floorplan, with its straps and pins, was checked clean in DRC with the density rules, in LVS and in the LEF abstract's check (`signoff run --only drc,lvs,lef` on a configuration per record), in the tap-ring rule and in the pin test on eight records: the sized record, a tile of two bits, and six records that set every count at its least, at its greatest, or mix wide and narrow devices.

| device | fingers checked |
| --- | --- |
| MN1, MN2 | 1 to 24 |
| MI1, MI2 | 1 to 16 |
| MO1, MO2 | 1 to 4 |
| MP3, MP4 | 1 to 4, each a stack of 1 to 3 stages |
| bits | 2 and 8 |

Besides what the one-bit tiler refuses, the tile's tiler stops when the record has fewer than 2 or more than 8 bits, when RBB has more than one segment or is too short for a body between its heads, when MN1 leaves no room for Y between the left net and A, and when MO1 leaves no room for the right net's riser.

The tile's ports are labelled in the order of its subcircuit, as the one-bit cell's are. A0 to A7 are metal4 pins at the tile's bottom edge, wired from pads over each slice's A wire just below the VSS rail, and Y0 to Y7 metal4 pins beside them, wired from pads over each MO2's drain via. VDDL, VDDH, VBB and VSS are metal4 straps found in the same way, with their stacks on the VDDL rail, the top of the n-tap ring, the rail of p-taps and RBB's free end. The first slice's pins lie over RBB, so VBB's contact is carried right on metal1 to the first place that clears them. The tile has one strap per net. For the sized record VSS's and VDDH's straps stand left of the first slice's track, VBB's between the first slice and the second, and VDDL's between the second and the third, so that none crosses a left-net track. The net `pwell` is labelled on metal2 on its wire, level with the A labels.

    tclsh bin/drainshift netlist build/shifter8/record.tcl
    tclsh bin/drainshift layout build/shifter8/record.tcl
    tclsh bin/drainshift tap-ring build/shifter8/shifter8.mag
    signoff run signoff/shifter8.toml --only drc,lvs -v

The tile's planted faults, `tests/faults/tile_body_tap_open.patch` and `tests/faults/tile_deep_nwell_deleted.patch`, patch `layout/bits.tcl` and the ring leaves in the same way as the one-bit cell's.

## Ports and labels

The ports are Magic port labels in the top cell, numbered in the order of the subcircuit. The signal ports are labelled on metal4 pins and the supply and bias ports on metal4 straps, which the LEF abstract keeps as its pins.

| index | port | layer | where |
| --- | --- | --- | --- |
| 1 | A | metal4 | at the cell's bottom edge, wired from a pad over the A wire 1 um below the VSS rail |
| 2 | Y | metal4 | at the cell's bottom edge, wired from a pad over MO2's drain via |
| 3 | VDDL | metal4 | a strap over its via stack on MI1's source strap |
| 4 | VDDH | metal4 | a strap over its via stack on the top of the n-tap ring |
| 5 | VBB | metal4 | a strap over its via stack at the free end of the last resistor segment |
| 6 | VSS | metal4 | a strap over its via stack on the VSS rail |

The net `pwell` is labelled on metal2 on the wire from the p-tap ring down to the first resistor segment, level with the A label, so benches can probe it.

## Pins and supply straps

The LEF abstract turns every wire of the cell below metal4 into obstruction, so a router reaches the cell's pins on metal4 and metal5 only. Each signal pin is 1 um of metal4, 0.8 um wide, at the edge of the cell, where a router brings a metal4 wire to it from outside. Both pins stand at the cell's drawn bottom, where Y's wire passes no switching node. Where A and Y stand closer than 1.1 um, too close for two pins side by side with met4.2's 0.3 um between them, Y's pin stands at the top of the n-tap ring instead. A wire of 0.4 um on metal4 joins the pin to a pad of 0.8 um over the signal's metal2 wire, which a via2, a metal3 pad and a via3 take up. Magic writes the whole of a metal4 piece under a label as the pin, so the wire is narrower than the pin to end the pin at the edge. OpenROAD's global router treats a macro's inside as blocked, and picks a point of each pin to reach. Pads alone, on metal3 under open metal4 or on metal4, passed pin access, but global routing overflowed wherever the point lay more than about one routing cell of 6.9 um inside the edge, as it did on the larger range records below and on the tile while Y's pin ran the whole way from its pad to the edge. A floorplan with every Y at the top of the ring met every row after extraction, but Y's wire then crossed the left net's track, and the tile's energy at tt 85 C rose to 323.3 fJ against 306.4 fJ with both pins at the bottom. Each supply and bias strap is 1.6 um of metal4, wide enough for one via4 from a grid's metal5 stripe with its enclosure. The straps run from the cell's drawn bottom to the top of the n-tap ring, not to the n-well's edge above it, so that a cell placed above cannot touch them. Under each strap one stack of via1, via2 and via3 joins it to its net on metal1. The stack's metal3 pad is 0.5 um square, the least area that met3.6 allows for a pad alone.

The tiler places the pins first, then searches for each strap's place along the metal1 of its net on a 0.05 um grid. VBB's stack stands at the resistor's free end, above the contact at the right end and left of it at the left end. Where A's pin lies over the right end, the stack moves left on metal1 at its own height. VSS's stack stands on the rail, VDDH's on the top of the n-tap ring, and VDDL's on MI1's source strap, carried on in metal1 past the strap's ends when no place on it fits. A place fits when the strap keeps 0.8 um from the centre of every signal pin, which leaves 0.4 um beside the pin, and 0.3 um (met4.2) from the straps already drawn, and when the stack's metal2 and metal3 pads keep their spacing from other wiring, which the tiler reads from the paint in the top cell. The tiler takes the first place that also keeps the strap off the left net's metal3 track, whose coupling to a strap above adds to the node of the falling edge, and any place that fits when none does. On six of the thirteen records of the range checks below, one strap found no place off a track and crosses it. When no place fits, the tiler stops with a message that names the strap.

For the sized record the pins and straps stand in the order Y, VSS, A, VDDH, VDDL and VBB from the left, and only VBB's strap lies over the resistor. The LEF abstract then has one obstruction over most of the cell on each layer up to metal3, and on metal4 obstructions over the wires from the pads to the pins, between the straps.

## Checking the cell

Build both views from the same record, then run the project's tap-ring rule and sign-off's DRC and LVS.

    tclsh bin/drainshift netlist build/shifter/record.tcl
    tclsh bin/drainshift layout build/shifter/record.tcl
    tclsh bin/drainshift tap-ring build/shifter/shifter.mag
    signoff run signoff/shifter.toml --only drc,lvs -v

The tap-ring rule, `layout/tap_ring.tcl`, is described in the top README. The deep n-well, its n-tap ring and the pocket's p-tap ring described above are what it looks for. `signoff` checks the layout that `build/shifter/shifter.mag` holds against `build/shifter/shifter.spice`.

For the sized record that these commands were last run on, the results were as follows.

| check | result |
| --- | --- |
| cell size, drawn layers | 29.65 x 21.13 um, 626.5 um2 |
| DRC | no violation |
| LVS | 32 devices and 6 ports match |
| tap-ring rule | 19 forward-biased NMOS judged, pass |

## Node capacitance

`make layout` extracts the drawn cell with `signoff extract` and writes `doc/node_capacitance.md`, which sets each switching node's extracted wiring beside the devices' capacitance that the sizer's delay model puts on it. You can run it on its own with

    tclsh bin/drainshift capacitance build/shifter/record.tcl

The floorplan holds every node's ratio of estimate plus wiring to estimate within the band that the report states, and the command fails when a node leaves it. The floorplan before this one reached 2.73 on left and 2.94 on right, because both nets crossed the whole pocket (sizing attempts, the floorplan section).

The planted faults `tests/faults/tap_ring_removed.patch`, `tests/faults/body_tap_open.patch` and `tests/faults/deep_nwell_deleted.patch` patch the tiler and the ring leaves. When you change the lines that they touch, regenerate them so that each still applies to a clean copy and plants its bug.
