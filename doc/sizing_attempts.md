# Sizing attempts of the one-bit shifter

This record follows the load and input-stage study of the one-bit cell. The study looked, within a cross-coupled pair with current-limited PMOS loads and a VDDH output inverter, for a load structure and an input stage that convert at every corner, meet 40 ns on both edges at VDDL 0.5 V, stay under 400 fJ per pair at tt, and hold no loop that can oscillate. It starts from the first cell's plain-limiter grid and ends with the structure that `make` now sizes and draws from `targets/shifter.tcl`.

## The result

The chosen cell keeps the plain limiter and changes three sizes. The pull-downs and the input NMOS are `nfet_01v8_lvt` of L = 0.5 um instead of 0.15 um. In this kit such a finger carries 210 nA at fs, 0 C, VGS 0.45 V and VBS 0.4 V against 46 nA at L = 0.15 um, for the same drain capacitance, so five fingers beat a limiter strong enough to lift the limited node in nanoseconds. Each limiter is a stack of two 0.42 x 8 um stages, and the output inverter is drawn at its minimum width. The bypasses keyed by the output phase, which the plan proposed, chattered on slow input edges and were dropped.

On the schematic the chosen cell meets every binding row and the study's own rows at every point. The extracted figures come from `signoff run signoff/shifter.toml` on the compact floorplan that the last section describes, with the metal4 supply straps and metal3 pins of the layout guide, as CI runs it. Against the extracted row of attempt 6 below, which was run before the straps and pins were drawn, they add 0.51 ns to the falling delay, 0.08 ns to the rising delay and 6.9 fJ to the energy.

| row | schematic | at | extracted | at |
| --- | --- | --- | --- | --- |
| conversion | 0 errors in 40 runs | every point | 0 errors in 40 runs | every point |
| delay_rise | 8.14 ns | fs, 0 C, 1.98 V | 10.69 ns | fs, 0 C, 1.98 V |
| delay_fall | 16.27 ns | sf, 0 C, 1.62 V | 28.37 ns | sf, 0 C, 1.62 V |
| static_vddh_low, static_vddh_high | 0.446 nA, 0.432 nA | tt, 27 C | 0.446 nA, 0.432 nA | tt, 27 C |
| body_current_low, body_current_high | 2.01 nA, 2.69 nA | tt, 27 C | 2.01 nA, 2.69 nA | tt, 27 C |
| energy | 174.8 fJ | tt, 85 C | 270.8 fJ | tt, 85 C |
| mismatch | 0 errors in 160 runs | ss, 0.45 V | 0 errors in 160 runs | ss, 0.45 V |
| no_oscillation | 0 in 24 runs | tt, sf, fs | 0 in 24 runs | tt, sf, fs |
| input_low | 3.20 % | fs, 85 C, 0.45 V | 3.20 % | fs, 85 C, 0.45 V |

The capacitance-only extraction leaves the DC figures as they are, because the netlist already gives every finger its drawn junctions (DR16). The wiring of the compact floorplan adds 11.6 ns to the falling delay at sf, 0 C, VDDH 1.62 V and 89 fJ to the energy at tt, 85 C, which leaves 12.1 ns and 136 fJ of margin.

The delay bench's step control was tightened together with the timing views, because with ngspice's default tolerances it read the extracted cell's rise at tt, 27 C 7 % short of a run with a 0.05 ns step ceiling. The chosen cell's delays in the table above and in the summary's rows for attempt 6 come from the tightened bench, the schematic's from `signoff sim signoff/shifter.toml delay --schematic --samples 0`. The delays of attempts 1 to 5 and of the floorplan records were simulated before, and read up to 8 % short. The lowest working VDDL, a stretch row, stays at 0.434 V after extraction against 0.40 V, for the cause that the stretch row's section gives.

## How the figures were made

Each attempt is a record under `targets/attempts/`, except the chosen one, which is the record that `make` writes to `build/shifter/record.tcl`. You list an attempt and run it from the repository's root with the commands below, where NAME is the record's name. The sign-off configuration takes the attempt's netlist through its `netlists` variable.

| step | command |
| --- | --- |
| netlist | `tclsh bin/drainshift netlist targets/attempts/NAME.tcl -out build/attempts/NAME` |
| skewed corners | `signoff sim signoff/shifter.toml convert delay energy ramp --schematic --corner sf,fs --samples 0 -j 4 -D views=build/attempts/NAME --out build/attempts/NAME/skewed` |
| every corner | `signoff sim signoff/shifter.toml convert delay static energy ramp vmin --schematic --samples 0 -j 4 -D views=build/attempts/NAME --out build/attempts/NAME/all` |
| mismatch | `signoff sim signoff/shifter.toml convert --schematic --corner ss --samples 40 -j 4 -D views=build/attempts/NAME --out build/attempts/NAME/mismatch` |
| output stage | `tclsh bin/drainshift energy targets/attempts/NAME.tcl -jobs 3` |
| layout | `tclsh bin/drainshift layout targets/attempts/NAME.tcl -out build/attempts/NAME` |
| extracted | `signoff sim signoff/shifter.toml delay energy vmin static --samples 0 -j 4 -D views=build/attempts/NAME --out build/attempts/NAME/extracted` |
| extracted output stage | `tclsh bin/drainshift energy RECORD -extracted build/extracted/shifter.spice -jobs 3`, after `signoff extract` of the layout |
| node capacitance | `tclsh bin/drainshift capacitance RECORD -extracted build/extracted/shifter.spice -report FILE` |

The skewed corners ran first for every attempt, and every attempt then ran at every corner, so the tables give the every-corner run. The input stage's levels are the ramp bench's `abar_low_pct`, with the input held high, and `abar_high_pct`, with the input held low, at fs, 85 C, VDDL 0.45 V and VDDH 1.62 V; VDDH 1.98 V gives the same within 0.1 %. The output stage's share is the energy that MO1's channel draws from VDDH over the energy bench's window at tt, as a share of the bench's figure at the same temperature. The slow-ramp column counts the points of the `no_oscillation` row, tt, sf and fs at 0 and 85 C over both ends of VDDH and VDDL, whose output crossed more than once on an input edge.

## Summary

| attempt | record | structure | worst rise (ns) | worst fall (ns) | energy at tt, 0 / 27 / 85 C (fJ) | output stage at 0 / 27 / 85 C | abar, input high / low | slow ramps | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | `first_cell.tcl` | plain limiter, short pull-downs | 9.62 | 33.27 | 415.6 / 480.9 / 704.7 | 52 / 60 / 71 % | 97.2 % / 0.0000 % | 0 of 24 fail | no |
| 2 | `keyed_probe.tcl` | keyed bypasses, the plan's probe | 20.18 | 32.22 | 284.4 / 282.5 / 298.3 | 45 / 45 / 47 % | 3.78 % / 0.0007 % | 12 of 24 fail, 1 not measured | no |
| 3 | `keyed_long.tcl` | keyed bypasses, long pull-downs | 9.14 | 13.48 | 227.8 / 227.1 / 246.1 | 41 / 42 / 40 % | 55.1 % / 0.0002 % | 10 of 24 fail | no |
| 4 | `limited_long.tcl` | plain limiter, long pull-downs | 9.41 | 15.63 | 176.4 / 181.1 / 222.8 | 47 / 49 / 54 % | 4.10 % / 0.0007 % | 1 of 24 fails | no |
| 5 | `limited_small_output.tcl` | attempt 4, minimum output inverter | 8.56 | 15.40 | 155.0 / 155.8 / 168.4 | 45 / 45 / 43 % | 4.10 % / 0.0007 % | 1 of 24 fails | no |
| 6 | `targets/shifter.tcl`, sized | plain limiter of two stages, sized by the tool | 8.14 | 16.27 | 152.4 / 153.2 / 174.8 | 46 / 48 / 46 % | 3.20 % / 0.0010 % | 0 of 24 fail | yes |
| 6, extracted | the same, compact floorplan | after extraction | 10.61 | 27.86 | 213.5 / 220.6 / 263.9 | 39 / 42 / 45 % | 3.20 % / 0.0010 % | 0 of 24 fail | yes |

Every attempt converted at all 40 points of the conversion row on the schematic, and every attempt passed the 160 mismatch runs at ss, VDDL 0.45 V, with no error.

## Attempt 1: the first cell

The first cell is the plain long-channel limiter of 0.42 x 16 um in series with each load, with 17 pull-down fingers of 1 x 0.15 um, an input inverter of four `pfet_01v8_lvt` fingers of 1 x 0.35 um and one `nfet_01v8_lvt` finger of 1 x 0.15 um, an output inverter of 1 um fingers, and RBB of five segments. These are the sizes that `drainshift size` set before the study.

Its grid, `tclsh bin/drainshift size targets/attempts/first_cell.tcl --grid -tables build/attempts/first_cell/characterise/tables -report doc/limiter_grid.md -jobs 3`, after `tclsh bin/drainshift characterise targets/attempts/first_cell.tcl -out build/attempts/first_cell/characterise -jobs 4`, sweeps 8 to 16 pull-down fingers against limiter lengths of 8 to 16 um. Only 14 and 16 fingers at L = 16 um both convert at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V and fall within 40 ns at sf, 0 C, VDDL 0.5 V, VDDH 1.62 V, so the conversion boundary is the whole of DR12.

On the schematic the sized cell meets the delay rows, with 33.27 ns falling at ss, 0 C, VDDH 1.62 V, but draws 704.7 fJ at tt, 85 C, of which 499.8 fJ (71 %) goes through the output inverter while `left` rises slowly through the limiter (DR13). Its input NMOS cannot hold abar down at fs, 85 C, VDDL 0.45 V, where abar sits at 97 % of VDDL with the input high (DR15). After extraction, as the sign-off run of commit 56f39ec recorded in its pending list, it missed conversion with 3 errors at fs, 0 C, VDDH 1.98 V, VDDL 0.45 V, missed the falling delay with 61.6 ns at ss, 0 C, VDDH 1.62 V, and drew 1091 fJ at tt, 85 C.

Dropped, because the limiter that converts is too weak for the rise, and the slow rise costs the energy.

## Attempt 2: bypasses keyed by the output phase

This is the plan's second probe. Each limiter is two 0.42 x 20 um stages, bypassed by MB1 (1 x 0.15 um) while Y is high and by MB2 (0.42 x 2 um) while Y is low. MB1's gate is yb, the output of an inverter of Y with a 0.42 x 3 um NMOS that makes it slow to fall, and MB2's gate is yd, the output of a 0.42 x 0.8 um inverter of yb. The input NMOS is four fingers of 1 x 0.25 um, the pull-downs eight fingers of 1 x 0.15 um, MO1 two fingers and RBB eight segments.

The study reproduced the plan's figures. It converts everywhere, falls in 32.22 ns at ss, 0 C, VDDH 1.98 V against the plan's 35.1 ns, and draws 298.3 fJ at tt, 85 C. The slow ramps expose what the fast benches hide. On 12 of the 24 points the output crosses more than once on an input edge, 108 extra crossings at worst at tt, 85 C, VDDH 1.62 V, VDDL 0.6 V, and at tt, 0 C, VDDH 1.98 V, VDDL 0.6 V the transient stopped with its timestep too small, so that point gave no figure.

The loop is a relaxation oscillator. While the input passes slowly through its threshold, MN2 wins and `left` rises through MB1, Y falls, yb rises and turns MB1 off, and MN1, still partly on, pulls `left` down again through the weak limiter. Y rises, yb falls, MB1 turns on, and the cycle repeats until the input has moved on. It needs only that the held node's limiter be weaker than the partly-on pull-down at the input's threshold, which holds at every hot corner.

Dropped, because the keying loop oscillates on slow input edges.

## Attempt 3: keyed bypasses with long-channel pull-downs

Attempt 2 with pull-downs of four 1 x 0.5 um fingers, four input PMOS fingers, MO1 of one finger, keying inverters of 0.42 x 1 um and 0.42 x 0.15 um, and MB2 weakened to 0.42 x 4 um, to cut the energy. The longer channel speeds both edges, to 9.14 ns rising and 13.48 ns falling, and the energy falls to 246.1 fJ.

With four input PMOS fingers the input NMOS of four 1 x 0.25 um fingers leaves abar at 55 % of VDDL at fs, 85 C, VDDL 0.45 V. The slow ramps fail on 10 of 24 points, with up to 100 extra crossings at fs, 85 C, VDDH 1.98 V, VDDL 0.6 V, by the same loop as in attempt 2.

Dropped, because a stronger pull-down does not remove the keying loop, and the input stage fails its level.

## Attempt 4: the plain limiter with long-channel pull-downs

The bypasses and keying inverters are gone. Four pull-down fingers of 1 x 0.5 um fight one 0.42 x 16 um limiter, the input inverter has four PMOS fingers and eight NMOS fingers of 1 x 0.5 um, and the output inverter keeps its 1 um fingers. It converts everywhere, rises in 9.41 ns and falls in 15.63 ns, holds abar at 4.1 % of VDDL, and draws 222.8 fJ at tt, 85 C.

One slow-ramp point fails, with 2 extra crossings at tt, 85 C, VDDH 1.62 V, VDDL 0.6 V. The limiter's long gate keeps its channel inverted, so the node between the limiter and the load holds a charge comparable to the limited node's. When the load turns on, that charge lifts `left` at once past the output inverter's threshold, and MN1, still partly on at the input's threshold, pulls it back before the input moves on. No loop is involved, and the output settles, but it crosses three times. The output stage still takes 54 % of the energy at 85 C.

Dropped, because of the extra crossings, and to cut the output stage's share.

## Attempt 5: the minimum output inverter

Attempt 4 with MO1 and MO2 at 0.42 x 0.15 um and a limiter of 0.42 x 14 um. The smaller output inverter loads `left` less and draws less crowbar, so the energy falls to 168.4 fJ, 72.3 fJ of it in the output stage, close to the load's own CV2. The extra crossings at tt, 85 C, VDDH 1.62 V, VDDL 0.6 V remain.

Dropped, because of the extra crossings.

## Attempt 6: the chosen cell

The target `targets/shifter.tcl` names the plain limiter as a stack of two 0.42 x 8 um stages, and `drainshift size` sets the counts. It gives the pull-downs five fingers of 1 x 0.5 um, set by fs with k = 3.6, the input PMOS four fingers, the input NMOS nine fingers of 1 x 0.5 um, the output inverter one 0.42 um finger each, and RBB one segment (`doc/sizing.md`). With the stack and the fifth pull-down finger no slow-ramp point fails. Its extracted figures are in the first table.

Kept. With the load study's floorplan its falling delay after extraction, 33.78 ns, left the least margin. The compact floorplan brings it to 27.65 ns, and 27.86 ns with the tightened delay bench.

The stack of two stages was tried only in this attempt, so the study does not separate its effect on the slow ramps from that of the fifth finger, and the slow-ramp margin was not measured beyond the 24 points of the row. The lowest working VDDL, a stretch row, is 0.428 V on the schematic, at fs, 0 C, VDDH 1.98 V, against 0.40 V.

## After the review

A review that had no part in the study worked cases through the chosen cell, and the design-review table keeps its six findings as RV1 to RV6 with their answers. Two of them limit the cell outside what the specification holds. With VDDH up and VDDL off, the node that the latch held low floats, and VDDH draws microamperes (RV1). Input edges of 5 to 10 us cross the output three times at sf, 85 C, VDDL 0.6 V, by the mechanism of attempt 4 (RV2). Both stay in `make test` as listed misses.

For RV1 the study tried weak NMOS keepers cross-coupled on `left` and `right`, 0.42 um wide and 2, 4 and 8 um long, added to the chosen netlist and run with `signoff sim signoff/shifter.toml convert delay energy ramp --schematic --samples 0 -j 6 -D views=FOLDER`. Each missed conversion with 4 errors at fs, 0 C, VDDH 1.98 V, VDDL 0.45 V, the 4 um pair drew 440.3 fJ at tt, 85 C, and the 8 um pair fell in 65.5 ns at ss, 0 C, VDDH 1.62 V, because their gates load the two nodes. They held the floating node, with 0.62 nA from VDDH 200 us after VDDL went off, but were not kept.


## The floorplan

The load study drew the chosen cell in one band, with MI2 between MN1 and MN2 in the pocket, MP1 and the output inverter left of it and MP2 right of it. Both latch nets crossed the whole pocket, left on metal2 to MP2's gate and right on metal1 to MP1's gate. The floorplan was then drawn twice more from the same sized record. Each layout is extracted with `signoff extract`, and its figures come from `signoff sim signoff/shifter.toml delay energy --samples 0 -j 6` on that layout, `drainshift energy ... -extracted` and `drainshift capacitance ... -extracted`, with the commands of the table above. The wiring is the extracted capacitance on each net, and the ratio is the node capacitance report's, estimate plus wiring over estimate.

| floorplan | tiler | wiring on left / right / abar (fF) | ratio on left / right | worst rise (ns) | worst fall (ns) | energy at tt, 0 / 27 / 85 C (fJ) | output stage at 85 C | area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1, one band | commit 4260942 | 7.03 / 6.82 / 6.51 | 2.73 / 2.94 | 11.65 at fs, 0 C, 1.98 V | 33.78 at ss, 0 C, 1.62 V | 245.1 / 257.7 / 315.6 | 46 % | 562.0 |
| 2, two rows in the pocket | commit f30464f | 6.21 / 5.20 / 6.82 | 2.53 / 2.48 | 11.20 at fs, 0 C, 1.98 V | 31.14 at ss, 0 C, 1.62 V | 231.0 / 241.6 / 294.1 | 46 % | 608.1 |
| 3, both loads left of the pocket | `layout/tile.tcl` | 4.84 / 4.84 / 6.78 | 2.19 / 2.38 | 10.32 at fs, 0 C, 1.98 V | 27.65 at sf, 0 C, 1.62 V | 213.5 / 220.6 / 263.9 | 45 % | 647.2 |

The second floorplan puts MN1 and MN2 side by side in the pocket's upper row and MI2 under them, so that A and abar drop between the pull-downs and the latch nets cross half as far. It wins 2.6 ns, because left still runs across the pocket to MP2's gate. The third puts MP2 beside MP1 left of the pocket. Left then reaches every gate that it drives within the band, right crosses only MN1, and MP4's bus jogs left above the pocket instead. abar also turns right as soon as it leaves the pocket, so that it no longer runs beside A down to MI1, which took 0.12 ns off the falling edge. The cell grows by 85 um2 over the first floorplan, because the pocket is taller while RBB's segment of 17.5 um still sets the width.

At sf, 0 C, VDDH 1.62 V, removing the wiring of one net at a time from the extracted netlist gives that net's share of the falling edge. On the third floorplan before abar's turn, left's wiring costs 5.8 ns, abar's 4.6 ns and right's 3.3 ns, against 27.77 ns with all of it and 16.04 ns with none. Left is still the largest, because the limiter, the weakest device on the path, lifts it. These runs edited the delay bench's `cells.spice` by hand and are not kept.

On the third floorplan the `no_oscillation` row passes all 24 points after extraction, and abar holds within 3.20 % of VSS at fs, 85 C, VDDL 0.45 V, as on the schematic.

## The delay model at VDDH 1.62 V

`drainshift check` sets the sizer's predicted delays beside the delay bench on the schematic, and `doc/delay_check.md` holds its table. Once the delay bench's step control was tightened, that table read the falling edge 1.96 to 2.04 times short at VDDH 1.62 V at tt, ff and fs, against 1.31 to 1.50 at VDDH 1.98 V, and the rising edge at fs, 0 C, VDDH 1.98 V 1.331 times short. The check's bands had been widened to let that pass. They are back at 0.4 to 2.0, and 0.75 to 1.33 for that rising edge, and the model was mended instead.

The delay bench at fs, 0 C, VDDL 0.5 V, with abar, right, left and the source node saved, showed where the time goes. From right's midpoint to Y's midpoint the falling edge took 3.6 ns at VDDH 1.62 V and 1.1 ns at 1.98 V, where the model gave 0.15 and 0.11 ns. When MP1 turns on, left shares the source node's charge and sits on a plateau near 0.9 V at 1.62 V, just above the output inverter's switching level of 0.884 V, which an ngspice DC sweep of MO1 and MO2 gives. The output then falls only as fast as the limiter lifts left further. At 1.98 V the plateau lies about 0.35 V above the switching level, and the output falls at once. The model had let the output fall from left's midpoint with MO2 unopposed. It now sums Y's discharge, MO2's current less MO1's, over steps of left as the limiter lifts it from the plateau, after right has finished its fall.

right's own share was about 1.6 times short at both supplies, and left's fall on the rising edge about 1.4 times. The limiter's gate sits at VSS, so its channel stays inverted and gives charge to the source node whenever it moves. An ngspice AC run of the two-stage stack at fs, 0 C, VDDH 1.98 V, with its drain at 1.5 V, shows 16.5 fF at its drain at low frequency, 13.8 fF at 40 MHz and 8.6 fF at 1 GHz. The old estimate took the table's gate capacitance, which is the mean of the gate off and at 1 V, for the whole channel, and hung 6.6 fF on the source node. Over a pull-down's fight of a few ns the source node now takes half of the adjacent stage's inverted channel, 12.75 fF with the drains at tt, 27 C. The charge sharing, which is over within a ns or two, keeps the old figure.

The same source-node charge leaves a recharge out of the energy prediction. Each source node follows its limited node down to about half of VDDH, where the opposite node turns the load off, and the limiter charges it back to VDDH after the edge. That term adds 41 fJ per pair at tt.

| ratios in `doc/delay_check.md` | before | after |
| --- | --- | --- |
| falling edge at VDDH 1.62 V | 1.456 to 2.041, worst at fs, 0 C | 1.014 to 1.350, worst at ff, 85 C |
| falling edge at VDDH 1.98 V | 1.312 to 1.500 | 0.803 to 1.197 |
| rising edge at both ends of VDDH | 1.037 to 1.508 | 0.847 to 1.028 |
| rising edge at fs, 0 C, VDDH 1.98 V | 1.331 | 0.885 |
| energy at tt, 0, 27 and 85 C | 1.360 to 1.478 | 1.026 to 1.038 |

The record that `drainshift size` writes did not change. The planted fault pulldown_predicted_fail did. With the larger source node the sizer predicts 40.3 ns for its option of two limiter fingers, so its build takes three limiter fingers and eight pull-down fingers. On the schematic that cell converts at ss but gives 5 errors at fs, 0 C, VDDH 1.98 V, VDDL 0.45 V (`signoff sim signoff/shifter.toml convert --schematic --samples 0`), and the sign-off still catches it. MO2 is now sized by Y's own fall, because Y's share also holds the end of the charge sharing, which right sets and MO2 cannot shorten. `doc/delay_check.md` also splits the falling edge node by node at fs, 0 C, VDDH 1.62 V. There left's share reads 1.76 times short, because the model starts left at VSS while MN1's gate couples it about 0.2 V below, and leaves out the drag that right's fall puts on left through MP1 and MP2. The shares of left and Y together agree with a deck of left and the output inverter alone within 7 %. The probes above ran on one-off decks outside the tool, which are not kept. `tests/sizer.test` runs each node alone at the split point, the DC sweep of the switching level, and the limiters' energy against the recharge.

## The stretch row

The `vddl_min` stretch row asks for conversion down to VDDL 0.40 V. The chosen cell works down to 0.428 V on the schematic and 0.434 V after extraction, both at fs, 0 C, VDDH 1.98 V. There MN1 at VGS 0.42 V pulls left down only to 1.68 V within the bit, so the pull-down loses to the limiter.

The probe `targets/attempts/wide_pulldowns.tcl` is the sized record with twelve pull-down fingers in place of five. It reaches 0.394 V on the schematic, at ss, 0 C, VDDH 1.98 V, and falls in 27.43 ns at sf, 0 C, VDDH 1.62 V. After extraction it reaches 0.400 V but falls in 45.40 ns at sf, 0 C, VDDH 1.62 V, past the 40 ns row, and draws 397.8 fJ at tt, 85 C. The same record with twenty-four fingers missed both rows on the schematic, with 0.406 V and 51.65 ns. Its static currents, 0.60 nA from VDDH and 3.4 to 4.1 nA from VBB, stay far inside their rows, so static current, which DR11 named for the first cell's shorter fingers, no longer sets the bound. The pull-downs keep five fingers, as DR11 holds for a stretch row, and CI prints the row's figure with this cause after every sign-off.
