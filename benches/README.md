# Benches of the one-bit shifter

These six ngspice decks measure the one-bit cell `shifter` for the sign-off. Signoff runs each deck at every corner, point and mismatch sample that a row of the specification asks for, and judges the figures that the deck prints as `name = value`.

Every deck instantiates the cell as `Xdut A Y VDDL VDDH VBB VSS shifter` with a load of `{cload}` on Y. VDDH rises to `{vdd}`, VDDL to `{vddl}`, and VBB to the parameter `vbb` of the generated operating-point file, which the deck includes as `$ROOT/build/shifter/operating_point.spice`. Signoff resolves `$ROOT` to the project's root and copies the file into the deck that it runs, so the benches follow the sizing run's body bias. The decks set no models, temperature, seed or library of their own, because signoff supplies them for each corner and sample. Each deck runs ngspice on one thread.

## Running a bench

You run a bench through signoff, from the project's root.

```
signoff sim signoff/shifter.toml convert --schematic --corner tt --samples 0 -j 3
```

Without `--at`, the bench runs at every point of the rows that use it. To pick one point, give each name its own `--at`, as in `--at temp=27 --at vdd=1.8 --at vddl=0.5`, because commas inside one `--at` make a sweep. `--samples 0` leaves the mismatch rows out, and `--samples N` needs N of at least 2. Each run leaves its deck and its log in its own folder under `build/signoff/`. The convert, delay, static and energy runs also leave there a raw file of the waveforms that they measured.

## Figures

| bench | figure | unit | what it measures |
| --- | --- | --- | --- |
| convert | `errors` | count | wrong output levels and restless bits in an eight-bit pattern |
| convert | `extra_crossings` | count | the restless bits alone |
| convert | `slowest_edge_ns` | ns | the longest time from an input edge to the last output crossing in its bit |
| delay | `tplh_ns`, `tphl_ns` | ns | input 50 % of VDDL to output 50 % of VDDH, rising and falling |
| static | `iddh_low_na`, `iddh_high_na` | nA | VDDH current with the input held low and held high |
| static | `ibb_low_na`, `ibb_high_na` | nA | VBB pin current with the input held low and held high |
| static | `iddl_low_na`, `iddl_high_na` | nA | VDDL current with the input held low and held high, which no row judges |
| static | `settle_pct` | % | the largest change of the VDDH and VBB currents between the last two 200 ns windows of a state |
| energy | `pair_fj` | fJ | energy from VDDH, VDDL and VBB over one input rise and fall |
| vmin | `vddl_min_v` | V | the lowest VDDL at which the convert pattern passes |
| ramp | `errors` | count | wrong output levels and extra output crossings over slow input edges and long holds |
| ramp | `extra_crossings` | count | the extra output crossings alone |
| ramp | `abar_low_pct`, `abar_high_pct` | % | abar's distance from VSS with the input held high, and from VDDL with the input held low, as a share of VDDL |

Currents are magnitudes. No row judges `convert.extra_crossings`, `ramp.extra_crossings`, `slowest_edge_ns`, the VDDL currents or `settle_pct`. Signoff needs an analog figure beside a count to see that mismatch acts on a sample, and `slowest_edge_ns` serves for that.

## How the decks measure

Every deck starts with all supplies at 0 V. VDDH, VDDL and VBB rise together to their values over the first 10 ns, or 10 us in the ramp deck, while the input stays low, or high in the ramp deck. A DC operating point at full supply can overflow inside the kit's xhigh_po resistor model on some mismatch samples, and ngspice then logs an error, which voids the run. From all zeros the transient starts cleanly.

The input stays low for a start-up of 200 ns (400 ns in the delay bench), in which the latch and the p-well settle, and no figure is taken from it. The start-up is not quiet. The output may rise with VDDH before the latch settles, and in a mismatch run at fs and 0 C the nodes between the limiters and the cross-coupled loads swung to about -6.7 V in the model during the ramp. In the same run the p-well was 1.5 mV from its DC value at 200 ns and 15 uV from it at 400 ns. Every rail and threshold that a deck uses is read from the supplies at the end of the run, never at time 0.

Every deck but energy integrates with Gear's method. Under the trapezoidal rule the floating source nodes of the limiters rang from one time point to the next, and in a run of a candidate with bypassed limiters at sf, 85 C one step threw the p-well to -73 V, after which the latch settled in a false state. The energy deck keeps the trapezoidal rule, because its sum of the supply current telescopes to the charge drawn only under the rule that ngspice integrates by. Under Gear's method a stand-in's 100 fF charged through 1 kohm read 297 fJ instead of 324 fJ.

Every input edge of the pattern decks takes 1 ns and every bit lasts 200 ns. A deck finds a crossing wherever two neighbouring time points lie on either side of half a rail, and a crossing belongs to the bit in which its later point falls. A level is read 1 ns before the next bit starts, by linear interpolation, and counts as right when it lies within 10 % of VDDH of its rail.

**convert** drives the pattern 0 1 0 0 1 1 0 1 from 200 ns to 1800 ns, after the start-up, so it has rising and falling edges and a held pair of each value. Each bit adds one error when its output level is wrong, and one more when the output crosses VDDH/2 more often than the input calls for. An input edge calls for one crossing, and a held bit for none. An output that switches, falls back and switches again therefore counts even though its final level is right. The step is held to 1 ns at most, so that a glitch of a few nanoseconds cannot fall between two points.

**delay** holds the input low through a start-up of 400 ns and then drives 1 0 1 0, with rises at 400 and 800 ns and falls at 600 and 1000 ns. With a start-up of 200 ns, the first rise at tt and 27 C came 0.4 % faster than from a DC operating point, because the p-well had not settled. With 400 ns it agrees within 0.01 %. Each edge is timed from the input's 50 % crossing to the output's last 50 % crossing within that bit, so an output that switches, falls back and switches again reports its true delay. The deck prints the slower rise and the slower fall.

**static** holds the input high from 200 ns to 2200 ns and low from there to 4200 ns. Each current is taken as the charge over the last 200 ns of a state divided by that time, and `settle_pct` gives the largest change of the VDDH and VBB currents between the last two windows, as a share of the later one. The deck also prints the VDDL current of each state, which no row of the specification holds (design review, RV6). The hold is 2 us because the plan's probe of the weakest limiter that the load study tried, two 0.42 x 20 um stages in series, read 0.86 nA and then 0.78 nA in the last two windows of a 1 us hold. On that limiter's record, `targets/attempts/keyed_probe.tcl`, whose netlist gives every finger its drawn junctions, the 2 us hold reads a `settle_pct` of 0.0002 % at tt, 27 C, and the earlier 1 us hold also settled within its 5 %. The deck tightens `reltol` to 1e-5, because at the default the p-well settles some 50 uV off its DC value, which at 0 C is a tenth of the body current.

**energy** sums the power drawn from VDDH, VDDL and VBB and integrates it by the trapezoidal rule. After the start-up, the 200 ns period from 200 ns warms the cell up and the period from 400 ns to 600 ns is measured, with the input rising at 400 ns and falling at 500 ns. The charge that the ramp draws therefore stays out of the figure. The energy of the source that drives A is not counted.

**ramp** powers the cell up with its input high, which no other deck does, with the supplies rising over 10 us, and holds it for 2 us. The limiters' long channels cannot follow the other decks' 10 ns ramp, under which the model drives the node between two limiter stages to -13.8 V, so this deck's power-up starts from a state that the chip can reach. The input then falls over 1 us, holds low for 2 us, rises over 1 us and holds high for 2 us, so the input stays near its threshold for tens of nanoseconds on each edge. Each ramp with the hold after it must hold exactly one output crossing and end on the right rail, and every crossing past the first counts as an extra one, so a chattering latch shows. The deck reads abar at the end of each hold and prints its distance from the rail that it should sit on. It holds the step to 1 ns.

**vmin** repeats the convert pattern, with its start-up, and its count in one deck. It first tries VDDL = 0.6 V, then halves the interval from 0.2 V to 0.6 V seven times with `alterparam` and `reset`, which gives a step of about 3 mV. It prints the lowest VDDL that passed. The search assumes that a cell which passes at one VDDL passes at every higher one.

## When a figure is missing

A deck prints its figures only from a whole and correct run. Otherwise it prints a line that starts with the bench's name and says why, and signoff reports the row as not measured, which fails it. A missing output edge never reads as a small delay, a small energy or zero errors.

| bench | prints nothing when |
| --- | --- |
| all | the transient stops before its end |
| convert, delay, vmin | the input does not cross and settle as written |
| convert (`slowest_edge_ns` only) | an input edge has no output crossing in its bit |
| delay | an edge has no output crossing in its bit, or the output ends the bit off its rail |
| static | the output is off its rail, or a current moved by more than 5 % plus 10 pA between the last two 200 ns windows of its state |
| energy | the output is off its rail at the end of either half of the measured period, or the window is not 200 ns |
| vmin | the pattern fails at 0.6 V |
| ramp | the transient stops before its end, or the input is not as written |

## Tests of the decks

`make test` runs each deck on ideal stand-in cells, whose behaviour is known by construction, and compares what the deck prints with that behaviour. The stand-ins are subcircuits named `shifter` in `tests/cases/standin_*.sp`, made of ideal transmission lines, behavioural sources, switches, resistors and a capacitor. They need no kit models and never enter a signed-off netlist. `tests/benches.test` writes a copy of each deck with its parameters, the stand-in and `$ROOT` resolved to a scratch folder that holds the operating point, and runs ngspice there on one thread.

| stand-in | behaviour | decks it tests |
| --- | --- | --- |
| `standin_delay.sp` | Y follows A with set rise and fall delays, a second pair of delays from 700 ns, an offset pulse off the output, and no conversion below a set VDDL | delay, convert, vmin |
| `standin_leakage.sp` | the follower, with VDDH and VBB leaking through set resistors that differ between the two input states | static |
| `standin_charge.sp` | the follower, with a capacitor charged from VDDH while A is high and resistors on VDDH, VDDL and VBB | energy |
| `standin_abort.sp` | the follower, with an element that stops the transient at a set time | convert, energy |
| `standin_ramp.sp` | the follower, with an ideal abar that sits a set share of VDDL off each rail, and an element that stops the transient at a set time | ramp |

The cases check that set delays come back within 1 %, that the slower of two edges of a kind is printed in either order, that a level just past 10 % of VDDH off its rail counts and one just inside does not, that a glitch counts as an extra crossing, that held currents come back within 1 %, that a current decaying through a set RC reads its hand-calculated change between windows within 5 % and one decaying faster prints nothing, that a capacitor and each supply's resistor come back within 2 % of their energy, that the VDDL search lands within one step of a set threshold, and that the ramp deck counts a glitch's two crossings, a wrong level at the end of a hold, a power-up on the wrong rail and the two input levels in either order. Each way to a missing figure in the table above has its own case.

## Step size

The delay bench holds the step to 0.5 ns and the energy bench to 0.2 ns. At ss, 0 C and VDDH 1.62 V, a 1 ns limit read the slow fall 0.2 % short of a 0.05 ns limit. At tt and 85 C, it read the energy 1.7 % high, while 0.2 ns came within 0.3 %.

## Leakage share of the energy

The energy row holds at tt and 85 C, where the cell leaks most (design review of the level-shifter plan, DR2). You can estimate the leakage inside `pair_fj` by hand from the static currents at the same point, as VDDH x IDDH + VBB x IBB + VDDL x IDDL in each held state, over 100 ns of each state.

| input | IDDH (nA) | IBB (nA) | IDDL (nA) | power (nW) |
| --- | --- | --- | --- | --- |
| low | 7.527 | 94.389 | 1.514 | 1.8 x 7.527 + 0.4 x 94.389 + 0.5 x 1.514 = 52.06 |
| high | 7.025 | 117.479 | 87.652 | 1.8 x 7.025 + 0.4 x 117.479 + 0.5 x 87.652 = 103.46 |

The leakage over the 200 ns period is 100 ns x (52.06 + 103.46) nW = 15.55 fJ. The energy deck run with the input held low throughout, and then held high, integrates 10.41 fJ and 20.68 fJ over the measured period, whose mean is 15.54 fJ. That is 8.9 % of the 174.84 fJ that the energy bench measures at this point, so the rest is switching energy. In the high state VDDL carries 88 nA, the leakage of the input inverter's PMOS that its NMOS holds down.

IDDH and IBB are the static bench's figures from the commands below, on the sized cell that `make` builds. IDDL is not a figure of the static bench, so it comes from an operating point of the same netlist at the same point, which also gives the other two currents to four digits.

```
signoff sim signoff/shifter.toml static energy --schematic --corner tt --samples 0 -j 6 --at temp=85
```

## Figures at tt and 27 C

These figures were measured on the schematic of the sized cell that `make` builds from `targets/shifter.tcl`.

```
signoff sim signoff/shifter.toml convert delay static energy vmin ramp --schematic --corner tt --samples 0 -j 6 --at temp=27 --at vdd=1.8 --at vddl=0.5
```

| figure | value |
| --- | --- |
| `convert.errors` | 0 |
| `convert.slowest_edge_ns` | 4.63 |
| `delay.tplh_ns` | 2.23 |
| `delay.tphl_ns` | 4.66 |
| `static.iddh_low_na` | 0.446 |
| `static.iddh_high_na` | 0.432 |
| `static.ibb_low_na` | 2.006 |
| `static.ibb_high_na` | 2.692 |
| `static.iddl_low_na` | 0.137 |
| `static.iddl_high_na` | 4.889 |
| `static.settle_pct` | 0.000003 |
| `energy.pair_fj` | 153.2 |
| `vmin.vddl_min_v` | 0.350 |
| `ramp.errors` | 0 |
| `ramp.abar_low_pct` | 0.0044 |
| `ramp.abar_high_pct` | 0.0003 |

## Crossing corners

`benches/crossings.toml` is the sign-off configuration with two more corners, ss transistors with low passives and ff transistors with high passives. It serves the one-off runs that `doc/crossings.md` records, and CI does not run it.

## Timing decks

`benches/timing/shifter.sp` and `benches/timing/shifter8.sp` are not sign-off benches. Each runs the convert bench's input pattern once on an extracted netlist at ss, 0 C, VDDL 0.45 V and VDDH 1.98 V, the tile's with every input on the same pattern, and prints ngspice's own times. `make budget` takes the one-bit cell's netlist from the timing views' extraction and extracts the tile with `signoff extract`, both into `build/timing/extracted`, runs the decks there on one core each and prints the model loading and transient times that the CI budget in the top README rests on.

# Benches of the eight-bit tile

The five decks in `benches/shifter8/` measure the tile `shifter8` for `signoff/shifter8.toml`, with the one-bit benches' figure names, so the locked rows of the tile's specification read them as they read the bit's. Each deck instantiates the tile as `Xdut` with a `{cload}` load on each of Y0 to Y7 and includes `$ROOT/build/shifter8/operating_point.spice`. The even bits share the input `aeven` and the odd bits `aodd`, so that each group can hold still, switch with the other or switch against it. The supplies, the start-up, the integration method, the step ceilings and the reading of crossings and levels are the one-bit decks', and every bit of every word is judged as the one-bit decks judge their one bit.

## Patterns

| bench | words after the start-up | what each bit sees |
| --- | --- | --- |
| convert, vmin | 0xFF 0x55 0xAA 0xFF 0x00 0xAA 0x55 0x00 0x55 0xFF 0xAA 0x00 | each of the twelve steps between 0x00, 0x55, 0xAA and 0xFF once, so all eight switch together both ways, the groups switch against each other both ways, and each group holds high and holds low while the other rises and falls |
| delay | 0xFF 0x00 0x55 0xAA 0x55 | a rise and a fall with the neighbours switching the same way, and a rise and a fall with them switching the other way |
| static | 0xFF held 2 us, then 0x00 held 2 us | all inputs high, then all low |
| energy | 0x00, 0xFF, 0x00 in each 200 ns period | one rise and one fall of all eight inputs |

0x55 sets the even bits. The convert pattern is twelve words of 200 ns after a start-up of 200 ns, 2.6 us in all, against the bit's 1.8 us. It is the shortest that takes every neighbour case once (design review, DR18).

## Figures

| bench | figure | unit | what it measures |
| --- | --- | --- | --- |
| convert | `errors` | count | wrong output levels and restless outputs, over all eight bits and twelve words |
| convert | `extra_crossings` | count | the restless outputs alone |
| convert | `pwell_swing_mv` | mV | the greatest excursion of the shared p-well from its level at the start of the two words in which all eight bits switch |
| convert | `slowest_edge_ns` | ns | the longest time from an input edge to the last output crossing in its word, over all bits |
| delay | `tplh_ns`, `tphl_ns` | ns | the slowest bit's rise and fall, input 50 % of VDDL to output 50 % of VDDH |
| static | `iddh_low_na`, `iddh_high_na`, `ibb_low_na`, `ibb_high_na`, `iddl_low_na`, `iddl_high_na` | nA | the tile's VDDH, VBB and VDDL currents with all inputs held, divided by eight |
| static | `settle_pct` | % | the largest change of the VDDH and VBB currents between the last two 200 ns windows of a state |
| energy | `pair_fj` | fJ | energy from VDDH, VDDL and VBB over one rise and fall of all eight inputs, divided by eight |
| vmin | `vddl_min_v` | V | the lowest VDDL at which every bit passes the convert pattern |

A wrong level on one bit of eight counts one error, and a restless output one more, as on the bit. The vmin deck halves the interval from 0.2 V to 0.6 V seven times, as the one-bit deck does, but tries the top of the range, 0.6 V, only when no halving has passed. That spares one of its eight transients of the tile in every run that finds a figure. The static deck holds each bit's share of the current to the one-bit settle bound of 5 % plus 10 pA. Every deck prints nothing from a run that stops early, from an input that is not as written, or from an output off its rail where the one-bit deck would refuse it.

## Shared p-well

When all eight inputs switch in 1 ns, the edges couple into the shared p-well through the lvt gates and drains that sit on it. The rising word lifts the p-well and the falling word pulls it down. At ss, 0 C, VDDH 1.98 V and VDDL 0.45 V, it rose by 123 mV at the rise and fell by 150 mV at the fall, and RBB brought it back within 30 mV of its level 5 to 7 ns after each edge. The eight latches' flips that follow moved it again, by up to 27 mV.

`signoff/shifter8.toml` holds `pwell_swing_mv` to 200 mV in its project row `pwell_swing`, at every corner and point of the conversion row. The p-well then keeps at least 0.2 V of forward bias through a dip and stays below 0.6 V at a peak. The figures below are from the command that follows, on the extracted tile that `make` built before its supply straps and metal4 pins were drawn. With them, the sign-off's run of the row reads a worst of 151.1 mV at ss, 0 C, VDDH 1.98 V and VDDL 0.6 V.

```
signoff sim signoff/shifter8.toml convert --samples 0 -j 4 --out build/probe/convert_all
```

| corner | greatest swing (mV) | at |
| --- | --- | --- |
| ss | 151.5 | 0 C, VDDH 1.98 V, VDDL 0.6 V |
| sf | 146.4 | 0 C, VDDH 1.98 V, VDDL 0.6 V |
| fs | 122.1 | 0 C, VDDH 1.62 V, VDDL 0.45 V |
| tt | 134.2 | 0 C, VDDH 1.98 V, VDDL 0.45 V |
| ff | 112.6 | 0 C, VDDH 1.98 V, VDDL 0.6 V |

At tt, 85 C the greatest swing is 96.2 mV, at VDDH 1.62 V and VDDL 0.6 V. The swing does not grow with the bit count. Each bit couples the same charge into its own share of the p-well's capacitance, and RBB is an eighth of the bit's, so the RC is the bit's too. The one-bit cell's p-well, read the same way at its first rise and fall, swung 142.9 to 144.6 mV at ss, 0 C, VDDH 1.98 V, against the tile's 149.5 to 151.5 mV at the same points. When only one group switches, or the groups switch against each other, the tile's swing is smaller.

## Tests of the decks

`tests/tile_convert.test` and `tests/tile_benches.test` run each deck on the stand-in tile `tests/cases/standin_tile.sp`. It holds eight of the one-bit stand-in cells, with one bit that may be made slow on either edge, one bit whose output may be pulled off its rail for a set time, and a p-well node behind a resistor into which each input couples through a capacitor. The cases check that the slowest bit is found with the slow bit first (bit 0) and last (bit 7) for each edge, that a wrong level on one bit of eight counts one error just past 10 % of VDDH and none just inside, on an even and an odd bit, that the static and energy figures of eight stand-in cells, divided by eight, come back within 2 % of one cell's resistors and capacitor, that the p-well swing comes back within 2 % of its hand calculation, shrinks when the p-well's capacitance grows and follows the larger kick whether the rise or the fall gives it, that the VDDL search finds a set threshold and one slow bit's threshold within one step and returns 0.6 V when only the top of the range passes, and that a transient that stops early prints nothing.

`tests/tile_energy.test` runs the energy deck on the extracted tile at tt, 27 C, VDDH 1.8 V and VDDL 0.6 V, and sets its figure beside a hand calculation. That charges each bit's left, right and Y from VDDH and abar from VDDL, and lets the limiters recharge the two source nodes from half of VDDH, each node holding the sizer's device estimate plus the extracted wiring of that bit's net. The hand calculation leaves out the pull-downs' fight, the output inverter's crowbar and the leakage, so the bench's figure must lie between 1.0 and 1.6 times it, a band that refuses a figure off by a factor of 2 or 8.
