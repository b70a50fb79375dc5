# drainshift

drainshift sizes, lays out and characterises level shifters that carry a near-threshold core signal (VDDL of 0.45 to 0.6 V) up to a 1.8 V I/O domain on SKY130. You describe a target in a sizing record, and drainshift writes the SPICE netlist, tiles a Magic layout from hand-drawn leaf cells, and gives the benches that the sign-off runs. The same cell is meant to be reused on chips with different core supplies, so every figure is held over the whole VDDL range.

## The cell

The one-bit shifter `shifter` is a cross-coupled pair with current-limited PMOS loads and a VDDH output inverter. A VDDL inverter makes the complement of A, and A and its complement drive the two pull-downs. The pull-downs and the input inverter's NMOS are `nfet_01v8_lvt` devices of L = 0.5 um in an isolated p-well inside deep n-well. That p-well is forward biased from the VBB pin through a `res_xhigh_po_0p35` resistor, which lowers the pull-down threshold without a low-impedance path from VBB into the substrate. Each limiter is a stack of long-channel `pfet_01v8` stages with its gate at VSS, in series with one cross-coupled load.

The load study in `doc/sizing_attempts.md` chose this structure. An `nfet_01v8_lvt` of L = 0.5 um carries about four times the current of one of L = 0.15 um at the weak-NMOS corner and VGS 0.45 V, for the same drain capacitance, so a plain limiter now converts and meets the delay limit at once. The study's bypasses keyed by the output phase chattered on slow input edges and were dropped.

| port | direction | domain | function |
| --- | --- | --- | --- |
| A | input | VDDL | data in, 0 to VDDL |
| Y | output | VDDH | data out, equal to A, 0 to VDDH |
| VDDL | supply | | core supply, 0.45 to 0.6 V |
| VDDH | supply | | I/O supply, 1.62 to 1.98 V, also biases the deep n-well |
| VBB | bias | | p-well forward bias, 0 to 0.4 V |
| VSS | ground | | ground and substrate |

## What you need

You need a Linux machine with `tclsh` 8.6 and tcllib, `make`, Magic 8.3, ngspice, netgen, KLayout, xschem, Icarus Verilog and OpenROAD on the path, and the SKY130 kit as `$PDK_ROOT/sky130A`. The sign-off is the `signoff` command, which the project needs but does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`.

## Quick start

On a fresh machine, two commands build and test the default cell.

```
make          # device tables, sizing, netlist, layout and Liberty under build/shifter, build/characterise and build/lib
make test     # unit tests, ending in "N passed, N failed"
```

`make` sweeps the device tables, sizes the cell from its target into `build/shifter/record.tcl`, lists and draws the cell from that record, and characterises the drawn cell into one Liberty library per corner. It then writes the cell's symbol, LEF abstract and Verilog model, sizes, lists and draws the eight-bit tile (see below), and writes the tile's symbol, LEF abstract and Verilog model. It also writes `doc/characterisation.md`, `doc/sizing.md`, `doc/delay_check.md`, `doc/node_capacitance.md` and `doc/tile_sizing.md` again. It runs ngspice on as many jobs as `nproc` gives, or on `JOBS=N`.

`make signoff` then runs `signoff run signoff/shifter.toml` on the built cell, `signoff run signoff/shifter8.toml` on the tile and `signoff run signoff/shifter_lib.toml` on the cell's libraries. `make datasheet` writes `doc/datasheet.md` from the figures of the first two. `.ci/run` does all of this from a clean tree, installs what it uses, prints the lowest-VDDL stretch row with its cause, and prints the open items.

## Sizing records

A target is one plain Tcl file under `targets/`. The default target is `targets/shifter.tcl`. It gives the supplies, the load, the body bias, the load structure and every device's finger size, and `drainshift size` sets the finger counts of the pull-downs, the limiters and the two inverters and the segments of RBB. The sized record that it writes uses the same words. The records of the load study are in `targets/attempts/`.

| word | values | meaning |
| --- | --- | --- |
| `cell` | name | the subcircuit and layout name |
| `kit` | `sky130` | the process |
| `vddl` | low high | core supply range in V, within 0.45 to 0.6 |
| `vddh` | low high | I/O supply range in V, within 1.62 to 1.98 |
| `load` | farads | output load, positive |
| `vbb` | volts | p-well forward bias, 0 to 0.4 |
| `loads` | `limited` or `bypassed` | plain limiters, the default, or limiters bypassed through keying inverters by the output phase, which only the study's records use and the tiler does not draw |
| `device` | name kind `-w` `-l` `-fingers` [`-series`] | one device as a row of identical fingers, w and l per finger in um. A limiter (MP3, MP4) may give `-series N`, and each of its fingers is then a stack of N stages |
| `resistor` | name kind `-l` `-segments` | a resistor as a chain of identical segments, l per segment in um |
| `bits` | 1 to 8 | the number of bits of a tile, one whole number. A record without it has one bit |
| `slice` | name | in a tile's target only, the one-bit cell whose sized record gives the tile's bit. Such a target gives no devices |

drainshift refuses a record with an unknown word or option, a value outside these ranges, or a device that the cell does not use. It then exits non-zero and writes nothing.

## Sizing

`drainshift size` works from the device tables and the Pelgrom fit of `drainshift characterise` and `drainshift pelgrom`, in this order. It reads a limiter stack of N stages from the table of one finger N times as long.

1. It checks that the pull-down's drive per micron beats what its own drain capacitance needs for the delay limit at every section, 0 C, VDDL low and VDDH high.
2. It sizes the pull-down for conversion at every section at the same point. The pull-down's current, k sigma down, must beat the load stack's current with the pulled-down node at the trip level. The trip level is the highest level at which the opposite load flips its node within half a bit. The widest need sets the pull-down.
3. It gives the input inverter's PMOS the fewest fingers that keep its edge within 15 % of the delay limit and let a falling input convert with abar's rise, and the input NMOS the fewest that hold abar within the bound of the sign-off's `input_low` row at every section at 85 C and let a rising input convert with abar's fall, each device k sigma the wrong way. The two are sized in turn until neither changes. The output inverter takes the fewest fingers that keep its edges within a tenth of the delay limit.
4. It predicts both edges at every delay point from the node equation td = VDDH x C / (2 x ID). Each limited node carries its source node, which holds half of the adjacent limiter stage's inverted channel. The falling edge waits for abar to reach the level at which MN2 overcomes its stack. left then shares the source node's charge while right finishes its fall, and the output falls only as fast as the limiter lifts left past the output inverter's switching level, so Y's discharge is summed over steps of left. It puts more limiter fingers in parallel until the delays meet the limit. When no option does, it keeps the weakest and reports the shortfall.
5. It sizes RBB at tt 85 C from an ngspice run of the p-well.

k is the same for every device that it margins: the input inverter's MI1 and MI2 and the pull-downs MN1 and MN2, whose current sets an edge at VDDL 0.45 V. Each takes its own kind's fitted Pelgrom coefficient over the root of its gate area. k follows from the eight-bit tile's mismatch row, which draws each of these devices once a bit in each of its samples, and it keeps every draw within k sigma on its off side with 90 % odds. `doc/sizing.md` gives k, the count of draws, each device's sigma and margin, and why the load stack and the output inverter are left out.

`drainshift check` then simulates the sized netlist in the delay and energy benches and prints each ratio of simulated to predicted delay. The bands that it holds are in `doc/delay_check.md`. At fs, 0 C and VDDH 1.62 V it also splits the falling edge node by node and sets each node's simulated share beside the predicted one, and it adds the limiters' recharge of the source nodes to the energy prediction. It also runs the tap-ring rule on the drawn cell. `make` fails when a ratio leaves its band or the rule fails.

## Eight-bit tile

The second chip's cell `shifter8` is eight one-bit slices in one shared deep n-well, with one p-tap ring and one body-bias resistor. Its target is `targets/shifter8.tcl`, which gives `bits 8` and `slice shifter` and no devices. One command sizes, lists and draws it.

```
make TARGET=targets/shifter8.tcl
```

The tile's rows hold the one-bit cell's ranges, so its bit is the one-bit cell as sized. `drainshift size` reads that cell's sized record, `build/shifter/record.tcl` unless you give `-bit RECORD`, and copies every device unchanged. It sizes only RBB, one segment for the whole tile. All eight bits' p-well junctions leak through it, so it is chosen at tt 85 C for the drop that one bit sees through its own RBB, about one eighth of the bit's resistance. The search measures lengths on a 0.01 um grid in ngspice. `doc/tile_sizing.md` gives the runs' figures and what differs from the one-bit cell.

```
tclsh bin/drainshift size targets/shifter8.tcl -out build/shifter8/record.tcl -report doc/tile_sizing.md
tclsh bin/drainshift netlist build/shifter8/record.tcl
tclsh bin/drainshift layout build/shifter8/record.tcl -bit build/shifter/shifter.mag
```

The sized record is the bit's with `bits 8`, the tile's cell name and the tile's RBB. The netlist holds the bit as the subcircuit `shifter8_bit` (ports `A Y VDDL VDDH VSS pwell`), with the one-bit netlist's fingers and without RBB, and the tile `shifter8` as eight instances of it on one p-well net behind one `XRBB_1`. The tile's ports are `A0` to `A7`, `Y0` to `Y7`, `VDDL`, `VDDH`, `VBB` and `VSS`.

`drainshift layout` draws a record of more than one bit with `layout/bits.tcl` instead of `layout/tile.tcl`. The slices stand side by side in one deep n-well, over one pocket of p-well that one p-tap ring closes, and share the VSS rail, the VDDL rail of the input inverters and the n-tap ring on VDDH. The layout guide, `layout/README.md`, describes the floorplan. The tiler prints the tile's area and its area per bit, and with `-bit` it sets the area per bit against the one-bit layout that you name. For the sized record that is 286.6 um2 per bit against 626.5 um2, 0.46 of the one-bit cell, as Magic reads the drawn layers.

`signoff/shifter8.toml` signs the tile off with the density rules on, as a finished tile. DRC, LVS and the parasitic extraction pass, and LVS catches both of the tile's planted faults, `body_tap_open` and `deep_nwell_deleted`. Its area stretch row reads 2343.6 um2 against 4,000 um2, from the bounding box of the GDS that Magic writes. The tap-ring rule judges 152 forward-biased NMOS in the tile, eight times the one-bit cell's 19. The tile has no libraries of its own. Its symbol, LEF abstract and Verilog model are described under Integration views.

### Tile benches

The tile's five benches in `benches/shifter8/` give the figures that the tile's rows read, with the one-bit benches' names, and `benches/README.md` describes them. Their pattern holds each half of the bits still while the other half switches both ways, switches the halves against each other, and switches all eight together, and every bit is judged in every word. The delay is the slowest bit's for each edge, and the static and energy figures are divided by eight. The convert bench also prints the swing of the shared p-well while all eight bits switch, which the project's row `pwell_swing` holds to 200 mV.

In the sign-off run `signoff run signoff/shifter8.toml` on the extracted tile, every binding row is met, and the tile's worst figures sit beside the one-bit cell's as below. The delay rows are measured with 1 ns edges on A (0.6 ns from 20 to 80 %). A slower edge lengthens the falling delay most, and at A's largest transition of 20 ns the tile's slowest falling edge misses 40 ns at ss and sf, 0 C, VDDH 1.62 V. The conversion and mismatch rows are met with bits of 200 ns. At VDDL 0.45 V and 0 C an edge can take more than half of that under mismatch, and with a VDDL inverter on A, bits of 100 ns fail at ss, 0 C, VDDH 1.98 V. The tile's rows hold the static current, the body current and the energy at the tile's nominal VDDL of 0.6 V, and the bit's at 0.5 V.

| row | tile | corner of the tile's worst | one-bit cell | limit |
| --- | --- | --- | --- | --- |
| delay_rise | 12.43 ns | fs, 0 C, VDDH 1.98 V | 10.69 ns | 40 ns |
| delay_fall | 31.13 ns | sf, 0 C, VDDH 1.62 V | 28.37 ns | 40 ns |
| static_vddh_low, static_vddh_high | 0.446 nA, 0.432 nA | tt, 27 C | 0.446 nA, 0.432 nA | 5 nA |
| body_current_low, body_current_high | 2.005 nA, 2.692 nA | tt, 27 C | 2.006 nA, 2.692 nA | 20 nA |
| energy | 306.4 fJ | tt, 85 C | 270.8 fJ | 400 fJ |
| conversion, mismatch | 0 errors | every point, and 160 samples at ss | 0 errors | 0 |
| pwell_swing | 151.1 mV | ss, 0 C, VDDH 1.98 V, VDDL 0.6 V | | 200 mV |

The slowest bit is slower than the bit alone because its neighbours switch the other way in the same word. In the same sign-off run, the convert bench's log gives its slowest edge at VDDL 0.45 V as 119.1 ns, in a skewed mismatch sample at fs, 0 C, VDDH 1.98 V. The cases of slow edges and of a VDDL inverter on A come from ngspice runs of copies of the tile's delay bench and of the one-bit convert bench on the extracted netlists, with only A's edges, its bit time or its driver changed, and neither `make` nor the sign-off repeats them. The inverter there is an `nfet_01v8_lvt` of 8/0.5 um and a `pfet_01v8_lvt` of 8/0.35 um on VDDL, fed with 1 ns edges. The stretch row `vddl_min` reads 0.434 V at fs, 0 C, VDDH 1.98 V, the same as the one-bit cell's, and stays missed for the same cause (design review, DR11). `doc/crossings.md` records the tile's runs at the crossing corners.

## Tap-ring rule

The project's own layout rule, `layout/tap_ring.tcl`, loads a `.mag` layout in Magic, flattens it with its leaf cells and judges every `nfet_01v8_lvt` gate as a forward-biased NMOS. Each must lie wholly in deep n-well and inside three closed rings: p-taps within the deep n-well, n-taps, and n-well. A ring counts as closed when no path of free grid cells leads from outside the cell to the gate, so a gap of one 5 nm grid step opens it. The rule prints how many devices it judged, one line for each failure, and a last line of `tap_ring: pass` or `tap_ring: fail`. It fails when it judges no device, or when the layout or one of its subcells cannot be read. Run it on any layout with

```
tclsh bin/drainshift tap-ring build/shifter/shifter.mag
```

## Timing views

`make` characterises the drawn cell for static timing at each corner of the timing views' limits (tt, ss and ff, each with its own VDDH, VDDL and temperature) and writes one Liberty library per corner to `build/lib/CORNER/shifter.lib`. `drainshift liberty` writes each library from the sizing record, and its header says so. `make` first extracts the layout once into `build/lib/extracted` with `signoff extract` and `signoff/shifter_lib.toml`, so each corner simulates the same netlist, with the wiring's capacitance, that the sign-off of the timing views simulates. Run on its own, `drainshift liberty` makes that extraction itself.

Each library holds the arc from A to Y, with the delay and output transition of both edges and the internal energy of each edge over a grid of input transitions and output loads. It also holds A's capacitance and the leakage with A low and with A high. A is the level shifter's data pin on VDDL, Y is on VDDH, and VDDL, VDDH, VBB and VSS are pg_pins with their voltage map. Delays run from 50 % of VDDL on A to 50 % of VDDH on Y, and transitions from 20 to 80 % of the pin's swing.

| quantity | how it is measured |
| --- | --- |
| cell_rise, cell_fall, rise_transition, fall_transition | one straight rise and one straight fall of A per grid point, each held for 300 ns |
| rise_power, fall_power | the energy that VDDH, VDDL and VBB give over the edge's 300 ns, less each state's leakage over its part of that time, and for the rise less the load's C x VDDH^2 |
| capacitance of A | the charge that each edge moves through A over the VDDL swing, at the fastest transition and the record's load |
| leakage_power | the power of VDDH, VDDL and VBB at the DC operating point, with A low and with A high |

The tables assume a straight ramp on A. A gate's edge on A slows as it nears VDDL under the cell's input load, and the rising delay is then longer than the table at the same transition, so leave margin on the rising arc in static timing. The cell loads A most near the top of its swing, where the pull-down's current at VDDL 0.5 V depends steeply on A's last tens of millivolts. A run of the delay bench at the tt view's corner, with A driven from a step through 11 kohm or from the VDDL inverter of the tile's section above, shows the longer rise. The falling delay stays close to the table there. Neither `make` nor the sign-off repeats that run.

Every grid point is one ngspice run on one thread in its own folder under `runs` beside the library, and the runs share the jobs that you give. The command also simulates the middle of each step of either axis. It fails, and writes no library, when a table read there is more than 5 % or 2 ps from ngspice, and it prints the worst such point. The grid's values are in `lib/drainshift/liberty.tcl`. You can give another grid with `-transitions` and `-loads`, as long as the loads hold the record's load.

The grid's input transitions end at 20 ns, which is A's `max_transition`. Slower edges still convert, up to the 1 us that the design review allows (RV2), but their timing is not modelled. Your timing tool flags such an input as a transition violation. A wider grid at ff, 85 C, run as below, shows why. At 20 fF the falling delay crosses zero between 35 and 45 ns and again between 80 and 100 ns, and the falling transition peaks at 6.1 ns near 80 ns. Its tables read 30.8 % off ngspice at 70 ns, so the command refuses to write that library.

```
tclsh bin/drainshift liberty build/shifter/record.tcl -corner ff -transitions "2 10 20 27 35 45 60 80 100" -loads "10 20 40" -out build/lib/study/ff/shifter.lib
```

The internal energy includes what the supplies give after Y has switched, while the limiters recharge the latch's source nodes. The sign-off's arcs check reads the two edges' energy lower than that at tt and ff, and those two items stay open with a reason that starts with 'tool:'. The energy bench stands in for them in the tests below.

| test in `tests/liberty.test` | what it compares at tt, 27 C and 20 fF |
| --- | --- |
| liberty-delay-bench | each edge's delay at 0.6 ns against the delay bench, whose 1 ns edges have that transition, within 5 % |
| liberty-leakage-static | each state's leakage against VDDH, VDDL and VBB times their currents in the static bench, within 5 % |
| liberty-energy-bench | both internal energies plus the load's C x VDDH^2 and 100 ns of each state's leakage against the energy bench's pair, within 5 % |

## Integration views

`make` also writes three views of the drawn cell beside its layout, and the same three of the tile beside its own, so that you can place them, draw them into a schematic and simulate them at gate level. After a sign-off, `make datasheet` writes `doc/datasheet.md`.

| view | file | written by | read by |
| --- | --- | --- | --- |
| symbol | `build/shifter/shifter.sym` | `drainshift symbol`, through `layout/symbol.tcl` in Magic | xschem, in `tests/views.test` |
| LEF abstract | `build/shifter/shifter.lef` | `drainshift lef`, through `layout/lef.tcl` in Magic | the sign-off's lef check on `signoff/shifter.toml`, its liberty check on `signoff/shifter_lib.toml`, and OpenROAD in `tests/pins.test` |
| Verilog model | `build/shifter/shifter.v` | `drainshift verilog` | iverilog, in `tests/views.test`, and the sign-off's liberty and logic checks |
| tile's symbol | `build/shifter8/shifter8.sym` | `drainshift symbol` on the tile's record | xschem, in `tests/views.test` |
| tile's LEF abstract | `build/shifter8/shifter8.lef` | `drainshift lef` on the tile's record | the sign-off's lef check on `signoff/shifter8.toml`, and OpenROAD in `tests/pins.test` |
| tile's Verilog model | `build/shifter8/shifter8.v` | `drainshift verilog` on the tile's record | iverilog, in `tests/views.test` |
| datasheet | `doc/datasheet.md` | `drainshift datasheet` | `tests/datasheet.test`, and `.ci/run`, which compares it with a fresh one |

The symbol's pins come from the layout's port labels in their port order. Inputs sit on the left, outputs on the right, the supplies and VBB on top, and ground at the bottom. Both the symbol and the LEF command fail, and leave no file, when the pins differ from the `.subckt` line of the netlist, so a layout that lost a port label gives no view.

The LEF abstract has one pin per port on the metal of its label, and all other geometry is obstruction. Its size is the bounding box of the GDS that Magic writes, which holds the implants that grow around the body-bias resistor, so a neighbouring cell clears them.

Each signal pin is 1 um of metal4, 0.8 um wide, at the cell's bottom edge. A narrower wire on metal4 joins it to a pad over the signal's wire, and a router reaches it on metal4 from outside the cell, between the straps. Each supply and bias pin is a vertical metal4 strap, 1.6 um wide, that runs from the cell's bottom to the top of its n-tap ring, with a stack of vias down to its net on metal1. VBB's pin is a power pin in the LEF, so that a power-grid generator feeds it. Any metal5 stripe that crosses the cell lands on every strap. The layout guide, `layout/README.md`, gives where each pin lies.

`drainshift pins` tests an abstract as a chip's flow would use it. It places one instance in a small OpenROAD floorplan on the kit's `unithd` site, takes every signal pin to a pin of the top level, builds a grid of metal4 and metal5 stripes and a ring round the core for every supply and bias net with OpenROAD's power-grid generator, runs the detailed router's pin access, and routes the signals globally on metal1 to metal4, below the grid's metal5. It fails when a signal pin has no access point, when the generator stops, when no via of the grid lands on a supply pin, or when global routing overflows. OpenROAD's `check_power_grid` also runs on each net, but it judges only the grid and the terminals of standard cells, and says nothing of a macro's pin that no via reaches, so the test reads the vias from OpenROAD's database. `tests/pins.test` runs it on both abstracts in `make test`, and on two earlier abstracts of the cell, which must fail. In `tests/cases/pins_buried.lef`, the abstract from before the pins were drawn, Y has no access point and the supply pins lie under metal2. In `tests/cases/pins_metal3.lef` the signal pins are metal3 squares inside the cell under open metal4. Pin access finds their points from above, but global routing overflows, because it treats a macro's inside as blocked and reaches its pins only at the macro's edge.

| result line | meaning |
| --- | --- |
| `pins: access u0/PIN: N access points on met4 ...` | pin access found N access points on the signal pin |
| `pins: grid u0/PIN: its pin on met4 takes N vias ...` | N of the grid's vias land on the supply or bias pin |
| `pins: no access u0/PIN: ...` | the signal pin has no access point, and the test fails |
| `pins: unconnected u0/PIN: ...` | no via of the grid lands on the pin, or `check_power_grid` failed on its net, and the test fails |
| `pins: routed: ...` or `pins: no route: ...` | global routing on metal1 to metal4 took every signal to the macro without overflow, or it did not and the test fails |
| `pins: pass` or `pins: fail` | the verdict, always the last line |

The Verilog model puts its supply and bias ports under `USE_POWER_PINS`, as the kit's SRAM macros do. Without that macro the model has only A and Y, and Y follows A. This is the variant for the gate-level simulation of a netlist from place and route that leaves the supply pins out. With `USE_POWER_PINS` defined the model also has VDDL, VDDH, VBB and VSS, as inputs, and drives Y to A while VDDH, VDDL and VBB are 1 and VSS is 0, and to X otherwise. This is the variant for power-aware simulation and checks of the power-up order. Drive VDDL and VBB as 1 there only while the core supply and the body bias lie within the datasheet's operating limits. With VDDL off the latch keeps its last state only for microseconds (design review, SR2 and RV1). In both variants an X or Z on A gives X on Y. The model's delays are the least, typical and greatest over the timing views' corners, read at an input transition of 0.6 ns and the record's load. Compile it with `iverilog -gspecify` to use them.

The tile's model has eight independent bits, and each Yi follows Ai as Y follows A, with the same supply condition under `USE_POWER_PINS`. The tile has no libraries of its own, and its bit is the one-bit cell unchanged, so the model takes the one-bit cell's delays from `build/lib`. `drainshift verilog` reads the bit's sized record, `build/shifter/record.tcl` unless you give `-bit RECORD`, and refuses it when its devices or its shared words differ from the tile's. The tile's symbol comes from the tile's port labels in the same way as the cell's, with its 20 pins in the tile's port order.

The sign-off's logic check compiles the model without `USE_POWER_PINS` and instantiates it with A and Y only. In the run of `signoff run signoff/shifter_lib.toml` on this model, its Verilog items passed at tt, ss and ff. The check does not see the powered variant, which the benches `tests/cases/verilog_bench.v` and `tests/cases/verilog_bench_tile.v` test in `tests/views.test`.

The datasheet gives the ports, the operating range, the review's operating limits with the usable VBB window, every row of the specification with its limit, worst figure, corner and margin, and the area. A section on the eight-bit tile follows. It gives the tile's ports, its RBB beside the one-bit cell's, every row of the tile's specification in the same way beside the one-bit cell's worst figure of that row, and the tile's area per bit. The datasheet reads both sizing records, the libraries, the sign-off's `build/signoff/shifter/spec/values.csv` with the static bench's log beside it, and the tile's sign-off's `build/signoff/shifter8/spec/values.csv`. Every figure names the run that made it.

## Continuous integration

`.ci/run` installs what it uses, builds everything from a clean tree with `make all`, checks that the committed reports match their fresh runs, runs `make test`, signs off `signoff/shifter.toml`, `signoff/shifter8.toml` and `signoff/shifter_lib.toml`, writes the datasheet again and prints the open items. It prints how long each of these steps took. It must end within 60 minutes on a machine of 2 cores.

The budget below gives each step its share of those 120 CPU-minutes. The last column is the step's time on 2 cores, held there with `taskset -c 0,1`, in the run on a clean clone that the table names, doubled into CPU-minutes.

| step | budget (CPU-minutes) | run on 2 cores (CPU-minutes) |
| --- | --- | --- |
| `make all`, both cells | 30 | 23.8 |
| `make test` | 15 | 13.9 |
| `signoff run signoff/shifter.toml` | 20 | 10.8 |
| `signoff run signoff/shifter8.toml` | 40 | 37.8 |
| `signoff run signoff/shifter_lib.toml` | 2 | 0.5 |
| tool checks, report diffs and the datasheet | 3 | under 0.1 |
| whole `.ci/run` | 110 of 120 | 86.8 |

The run is `.ci/run` on a clean clone of commit 2b032ad with `taskset -c 0,1`, an empty HOME and CI=true, which ended green in 2605 s. The commits after it add two stand-in cases of the tile's benches and the pin tests in OpenROAD to `make test`, and redraw both cells with their pins and straps. They were not timed on 2 cores again. On 8 cores `tests/pins.test` takes 9.5 s of wall time and 8.7 s of CPU time.

The tile's sign-off runs about 450 transients of the extracted tile. The conversion, mismatch and skewed mismatch rows take 280 runs of the convert bench, the stretch row `vddl_min` takes 20 runs of the vmin bench of seven or eight transients each, and the delay, static and energy rows take 24 runs. The tile's decks keep its line by three means that keep every row, sample and point (design review, DR18). The convert pattern is the shortest that takes each neighbour case once, the vmin search tries the top of the VDDL range only when it has to, and the decks solve with ngspice's KLU solver, which ran them 5 to 17 % faster with figures within 0.01 % of the default solver's. The vmin search still starts from 0.2 to 0.6 V and not from the bit's figure, because a deck does not know which corner it runs at.

`make budget` times one extracted convert transient of each cell on one core, at ss, 0 C, VDDL 0.45 V and VDDH 1.98 V (DR18). The decks are `benches/timing/shifter.sp` and `benches/timing/shifter8.sp`, the one-bit convert bench's pattern on every input at once, and the netlists come from `signoff extract`. In the `make budget` run on the sized cell and tile of the layout's commit 97cc03d, the one-bit transient took 0.31 s and the tile's 2.57 s, beside 3.5 s of model loading in each deck. The sign-off's own decks load the models in about 0.3 s.

## Commands

| command | what it does |
| --- | --- |
| `drainshift netlist RECORD [-out FOLDER]` | writes `CELL.spice` and `operating_point.spice` (the body bias that the benches include) |
| `drainshift layout RECORD [-out FOLDER] [-bit LAYOUT]` | runs the Magic tiler, `layout/tile.tcl` for one bit and `layout/bits.tcl` for a tile, and writes `CELL.mag`. For a tile it prints the area per bit, set against the one-bit layout that `-bit` names |
| `drainshift record RECORD` | reads and checks a record, and prints it |
| `drainshift characterise RECORD [-out FOLDER] [-jobs N]` | sweeps the ID tables of every unit finger of the record at every corner (default `build/characterise`) |
| `drainshift vth RECORD [-tables FOLDER]` | prints the threshold shift under forward body bias at every corner |
| `drainshift pelgrom [-out FOLDER] [-jobs N]` | runs the Monte Carlo pairs and fits the Pelgrom coefficient of each device kind |
| `drainshift drive RECORD [-tables FOLDER] [-pelgrom FOLDER]` | fits the pull-down's drive at the sizing point and checks it against the table |
| `drainshift report RECORD [-tables FOLDER] [-pelgrom FOLDER] [-out FILE]` | writes `doc/characterisation.md` |
| `drainshift size TARGET [-tables FOLDER] [-pelgrom FOLDER] [-out RECORD] [-report FILE] [-jobs N]` | sizes the cell from its target, prints the sizing report and writes the sized record (default `build/CELL/record.tcl`) |
| `drainshift size TILE [-bit RECORD] [-out RECORD] [-report FILE] [-jobs N]` | sizes a tile's RBB from its bit's sized record (default `build/SLICE/record.tcl`), prints the tile's sizing report and writes the tile's record |
| `drainshift size RECORD --grid [-tables FOLDER] [-report FILE] [-jobs N]` | predicts and simulates conversion and falling delay over the plain limiter's grid of pull-down widths and limiter lengths, with the sized record's other devices as they stand |
| `drainshift check RECORD [-tables FOLDER] [-layout FILE] [-report FILE] [-jobs N]` | simulates the sized cell's delays at every corner, the falling edge's nodes at fs, 0 C, VDDH 1.62 V and its energy at tt, sets them beside the predictions, runs the tap-ring rule on the layout (default `build/CELL/CELL.mag`), and fails when a delay ratio leaves its band or the rule fails |
| `drainshift capacitance RECORD [-extracted FILE] [-tables FOLDER] [-report FILE]` | extracts the drawn cell with `signoff extract`, or reads the extracted netlist that you give, sets each switching node's wiring beside the sizer's device estimate at tt, 27 C, writes `doc/node_capacitance.md`, and fails when a node's ratio of estimate plus wiring to estimate leaves the floorplan's band |
| `drainshift energy RECORD [-jobs N] [-extracted FILE]` | simulates the energy bench at tt, 0, 27 and 85 C on the record's schematic, or on the extracted netlist that you give, and prints the output stage's share, the energy that MO1's channel draws from VDDH |
| `drainshift liberty RECORD -corner NAME [-extracted FILE] [-out FILE] [-jobs N] [-transitions LIST] [-loads LIST]` | extracts the drawn cell, or reads the extracted netlist that you give with its GDS beside it, characterises it at one corner of `signoff/shifter_lib.limits.toml` and writes its Liberty library (default `build/lib/NAME/CELL.lib`), with the area of the GDS's bounding box |
| `drainshift tap-ring LAYOUT [-out FOLDER]` | runs the tap-ring rule on a `.mag` layout, with its scratch files in `build/tap_ring` |
| `drainshift symbol RECORD [-layout FILE] [-netlist FILE] [-out FILE]` | writes the xschem symbol from the layout's port labels (default `build/CELL/CELL.sym`), and fails when its pins differ from the netlist's port order |
| `drainshift lef RECORD [-layout FILE] [-netlist FILE] [-out FILE]` | writes the LEF abstract in Magic (default `build/CELL/CELL.lef`), with the same check of its pins |
| `drainshift pins RECORD [-lef FILE] [-netlist FILE] [-out FOLDER]` | tests the LEF abstract's pin access and its supply pins' grid in OpenROAD (defaults `build/CELL/CELL.lef` and `build/pins/CELL`), and fails when a pin cannot be reached or the abstract's pins differ from the netlist's ports |
| `drainshift verilog RECORD [-liberty FOLDER] [-out FILE] [-bit RECORD]` | writes the behavioural Verilog model with the libraries' delays (default `build/CELL/CELL.v`), for a tile with its bit's delays, whose sized record `-bit` names (default `build/shifter/record.tcl`) |
| `drainshift datasheet RECORD [-values FILE] [-config FILE] [-liberty FOLDER] [-out FILE] [-tile-record RECORD] [-tile-values FILE] [-tile-config FILE]` | writes the datasheet from the record, the libraries and a sign-off run's figures (default `doc/datasheet.md`), with the tile's table from the tile's record (default `build/shifter8/record.tcl`) and its sign-off run's figures (defaults `build/signoff/TILE/spec/values.csv` and `signoff/TILE.toml`), and fails on a missing or garbled input |

Run the command as `tclsh bin/drainshift`. `drainshift help` prints the usage of every command, and `-h` or `--help` anywhere among a command's words prints that command's usage alone and exits 0 without running it. The default output folder is `build/CELL`. `drainshift size` exits non-zero and writes no record when the pull-down's drive per micron falls short of what its own drain capacitance needs for the delay limit, or when no width up to 64 fingers converts. The message names the bias and the corner. The characterisation commands fail, and exit non-zero, when a table or sample is missing or unreadable, or when a figure leaves the band that `doc/characterisation.md` states for it.

## Repository

| path | contents |
| --- | --- |
| `bin/drainshift` | the command |
| `lib/drainshift/` | the Tcl package: record reader, netlist writer, characterisation, sizing model, Liberty characteriser and command line |
| `targets/` | sizing records, with the load study's records in `targets/attempts/` |
| `layout/leaf/` | hand-drawn leaf cells |
| `layout/` | the Magic Tcl tilers of the one-bit cell and of a tile, their drawing primitives, the tap-ring rule and the symbol and LEF writers |
| `benches/` | the ngspice benches that the sign-off runs, the tile's in `benches/shifter8/`, and in `benches/timing/` the decks that `make budget` times |
| `signoff/` | configurations, the specification's limits files and the open items |
| `tests/` | tcltest files, with `cases/` for inputs written here and `fixtures/` for files from elsewhere |
| `doc/` | the datasheet, the design-review table, the characterisation, sizing, tile sizing, delay-check and node capacitance reports, the sizing attempts, the limiter grid and the crossing runs |
