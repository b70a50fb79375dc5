# Sizing of the shifter cell

Written by drainshift size from the target shifter.tcl. Do not edit; run make to renew it.
The figures come from the ID tables, the Pelgrom fit and the p-well runs of the same make.

## Drive ratio

The pull-down drives 209.3 nA/um at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V and VBB 0.4 V, against the 13.3 nA/um that its own drain capacitance needs for 40 ns. The ratio is 15.72, and a ratio below 1 stops the sizer (DR5).

Of the body-bias steps 0, 0.1, 0.2, 0.3, 0.4 V, the sizer accepts 0, 0.1, 0.2, 0.3, 0.4 V for these targets.

## Mismatch margin

The sizer takes k sigma of threshold mismatch toward off on every device whose current sets an edge at VDDL 0.45 V (DR17). Each device's sigma is its kind's fitted Pelgrom coefficient over the square root of its gate area, fingers x W x L x stages in series.
The eight-bit tile's mismatch row draws each of these 4 devices once a bit in each of its 40 samples, 8 x 40 = 320 times, so the row makes 1280 draws at each of its points. k = 3.77 is the solution of (1 - Q(k))^1280 = 0.9, which keeps every draw within k sigma on its off side with 90 % odds.

| device | kind | A (mV um) | gate area (um2) | sigma (mV) | k | margin (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| MI1 | pfet_01v8_lvt | 9.987 | 1.4 | 8.44 | 3.77 | 31.8 |
| MI2 | nfet_01v8_lvt | 5.257 | 4.5 | 2.48 | 3.77 | 9.3 |
| MN1 | nfet_01v8_lvt | 5.257 | 2.5 | 3.32 | 3.77 | 12.5 |
| MN2 | nfet_01v8_lvt | 5.257 | 2.5 | 3.32 | 3.77 | 12.5 |

| device | margined | why |
| --- | --- | --- |
| MI1 | yes | It lifts abar on a falling input and runs in weak inversion at VDDL 0.45 V, so abar's time to the level at which MN2 takes over counts against half a bit. |
| MI2 | yes | It pulls abar down on a rising input, and right cannot rise until MN2 lets go. |
| MN1, MN2 | yes | Each pulls its node down against a load stack with VDDL on its gate, which decides conversion. |
| MP3, MP4 | no | The limiters' gates sit at VSS, so they see all of VDDH and their current does not depend on VDDL. Their weak side only helps the pull-down, and their strong side, 8.3 mV, raises the stack's current at the trip level by 1.0 % at fs. |
| MP1, MP2 | no | The load that flips the opposite node has the pulled-down node on its gate, which the pull-down drives well below the trip level once it outdrives the limiter. Its weak side, 55.3 mV, lowers the trip level by 55 mV. |
| MO1, MO2 | no | The output inverter runs on VDDH and left drives its gates from rail to rail. |

Taken k sigma strong, the limiter leaves the pull-down, k sigma weak, 1.12 times the stack's current at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V, against 1.14 without it. Taken k sigma weak, the opposite load leaves it 1.03 times the stack at the lowered trip level at fs. A limiter k sigma weak keeps 98.3 % of its current at sf with half of VDDH across it, so the rise that it gives its node after the flip takes at most 1.7 % longer.

## Conversion

The pull-down is sized at 0 C, VDDL 0.45 V and VDDH 1.98 V with k = 3.77. The trip level is the highest level of the pulled-down node at which the opposite load flips its node through half of VDDH within half a 200 ns bit. The threshold level is VDDH less the load's constant-current threshold. This criterion takes abar at its rail at once.

| section | threshold level (V) | trip level (V) | stack at trip (nA) | fingers, k = 0 | fingers, k = 3.77 |
| --- | --- | --- | --- | --- | --- |
| tt | 1.182 | 1.492 | 812.8 | 2 | 3 |
| ss | 1.129 | 1.391 | 805.7 | 3 | 4 |
| ff | 1.239 | 1.614 | 741.1 | 1 | 2 |
| sf | 1.076 | 1.407 | 819.4 | 1 | 2 |
| fs | 1.287 | 1.564 | 782.5 | 4 | 5 |

The pull-down takes 5 fingers, set by fs. Its threshold sigma is 3.32 mV at 2.5 um2, so k = 3.77 allows 12.5 mV of mismatch (DR8, DR17). Without that margin its current at the trip level is 1.51 times the stack's.
Without the margin the criterion predicts failure at ss up to 2 fingers with this limiter. The planted fault pulldown_predicted_fail sizes the pull-down at the failing width of each limiter option that it tries, so its cell takes more limiter fingers when that width misses the delay limit.

### Conversion with abar's edges

With abar's edges, MI1 and MI2 are taken k sigma weak as well, at every section at 0 C, VDDL 0.45 V and both ends of VDDH, with the sized pull-down. On a rising input MI2 pulls abar through half of VDDL before right can rise, and the flip takes the rest of half a bit. On a falling input MI1 lifts abar to the level at which MN2, k sigma weak, sinks right's stack at the trip level, and left must flip in the rest of half a bit. abar's time and the trip level are settled in turn. As in the criterion above, the pulled-down node's own fall is not timed.

| section | VDDH (V) | rising: abar falls (ns) | rising: trip level (V) | rising | falling: abar rises (ns) | falling: MN2 takes over at abar (V) | falling: trip level (V) | falling |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.62 | 1.1 | 1.091 | converts | 2.2 | 0.382 | 1.077 | converts |
| tt | 1.98 | 1.1 | 1.465 | converts | 2.5 | 0.408 | 1.452 | converts |
| ss | 1.62 | 2.2 | 1.006 | converts | 14.2 | 0.408 | 0.981 | converts |
| ss | 1.98 | 2.2 | 1.377 | converts | 18.4 | 0.438 | 1.349 | converts |
| ff | 1.62 | 0.6 | 1.191 | converts | 0.6 | 0.354 | 1.178 | converts |
| ff | 1.98 | 0.6 | 1.572 | converts | 0.7 | 0.376 | 1.560 | converts |
| sf | 1.62 | 0.4 | 0.992 | converts | 27.3 | 0.337 | 0.949 | converts |
| sf | 1.98 | 0.4 | 1.367 | converts | 31.7 | 0.370 | 1.322 | converts |
| fs | 1.62 | 2.9 | 1.188 | converts | 0.7 | 0.425 | 1.178 | converts |
| fs | 1.98 | 2.9 | 1.562 | converts | 1.0 | 0.445 | 1.552 | converts |

With abar's edge alone, the falling input would ask for 2 fingers of MI1 and the rising input for 1 of MI2. A weaker input PMOS fails the falling input, since abar then reaches MN2's takeover level too late for the flip.

## Limiter

Each option puts more drawn limiter fingers in parallel, and the pull-down is sized again for it. Each finger is a stack of 2 stages of 8 um, read from the table of one finger 16 um long. The delays are predicted at every section, 0 and 85 C, both ends of VDDH and VDDL 0.5 V.

| limiter fingers | pull-down fingers | rise (ns) | at | fall (ns) | at |
| --- | --- | --- | --- | --- | --- |
| 1 | 5 | 9.2 | fs 0 0.5 1.98 | 14.5 | ss 0 0.5 1.98 |

The record takes the option of 1, the weakest that meets 40 ns.

The output inverter takes 1 PMOS and 1 NMOS fingers, the fewest whose own edges into 20 fF stay within 10 % of the delay limit. The falling edge's own part starts once left has passed the output inverter's switching level and ended its charge sharing.

## Input stage

The input inverter's PMOS takes 4 fingers, the fewest whose edge on abar stays within 15 % of the delay limit and with which a falling input converts with abar's edge. The input NMOS then takes 9 fingers, the fewest that hold abar within 10 % of VDDL above VSS with the input high, against the PMOS's leakage, at every section at 85 C and both ends of VDDL (DR15), and with which a rising input converts. Each device is taken k sigma the wrong way, and the NMOS's body at 0.3 V, the body-bias step below the p-well's level at 85 C. The two devices are sized in turn until neither changes.

| input held | abar's distance from its rail | bound | at |
| --- | --- | --- | --- |
| high | 9.7 % of VDDL | 10 % | fs 85 0.45 |
| low | 0.05 % of VDDL | 10 % | sf 85 0.45 |

## Body-bias resistor

RBB is sized at tt 85 C. It takes the fewest segments that hold the body-bias leakage over one window within 2.5 % of the energy limit. With 1 segment the p-well sits at 0.388 V and draws 94.5 nA, 7.56 fJ per window (DR2).

| temperature (C) | p-well (V) | body current (nA) |
| --- | --- | --- |
| 0 | 0.4000 | 0.17 |
| 27 | 0.3997 | 2.01 |
| 85 | 0.3878 | 94.45 |

## Sizes

| device | kind | W (um) | L (um) | fingers | stages in series |
| --- | --- | --- | --- | --- | --- |
| MI1 | pfet_01v8_lvt | 1 | 0.35 | 4 | 1 |
| MI2 | nfet_01v8_lvt | 1 | 0.5 | 9 | 1 |
| MN1 | nfet_01v8_lvt | 1 | 0.5 | 5 | 1 |
| MN2 | nfet_01v8_lvt | 1 | 0.5 | 5 | 1 |
| MP1 | pfet_01v8 | 1 | 0.15 | 1 | 1 |
| MP2 | pfet_01v8 | 1 | 0.15 | 1 | 1 |
| MP3 | pfet_01v8 | 0.42 | 8 | 1 | 2 |
| MP4 | pfet_01v8 | 0.42 | 8 | 1 | 2 |
| MO1 | pfet_01v8 | 0.42 | 0.15 | 1 | 1 |
| MO2 | nfet_01v8 | 0.42 | 0.15 | 1 | 1 |
| RBB | res_xhigh_po_0p35 | 0.35 | 17.5 | 1 segment | |
