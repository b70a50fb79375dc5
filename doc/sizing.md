# Sizing of the shifter cell

Written by drainshift size from the target shifter.tcl. Do not edit; run make to renew it.
The figures come from the ID tables, the Pelgrom fit and the p-well runs of the same make.

## Drive ratio

The pull-down drives 209.3 nA/um at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V and VBB 0.4 V, against the 13.3 nA/um that its own drain capacitance needs for 40 ns. The ratio is 15.72, and a ratio below 1 stops the sizer (DR5).

Of the body-bias steps 0, 0.1, 0.2, 0.3, 0.4 V, the sizer accepts 0, 0.1, 0.2, 0.3, 0.4 V for these targets.

## Conversion

The pull-down is sized at 0 C, VDDL 0.45 V and VDDH 1.98 V with k = 3.6. The trip level is the highest level of the pulled-down node at which the opposite load flips its node through half of VDDH within half a 200 ns bit. The threshold level is VDDH less the load's constant-current threshold.

| section | threshold level (V) | trip level (V) | stack at trip (nA) | fingers, k = 0 | fingers, k = 3.6 |
| --- | --- | --- | --- | --- | --- |
| tt | 1.182 | 1.492 | 812.8 | 2 | 3 |
| ss | 1.129 | 1.391 | 805.7 | 3 | 4 |
| ff | 1.239 | 1.614 | 741.1 | 1 | 2 |
| sf | 1.076 | 1.407 | 819.4 | 1 | 2 |
| fs | 1.287 | 1.564 | 782.5 | 4 | 5 |

The pull-down takes 5 fingers, set by fs. Its threshold sigma is 3.32 mV at 2.5 um2, so k = 3.6 allows 12.0 mV of mismatch (DR8). Without that margin its current at the trip level is 1.51 times the stack's.
Without the margin the criterion predicts failure at ss up to 2 fingers with this limiter. The planted fault pulldown_predicted_fail sizes the pull-down at the failing width of each limiter option that it tries, so its cell takes more limiter fingers when that width misses the delay limit.

## Limiter

Each option puts more drawn limiter fingers in parallel, and the pull-down is sized again for it. Each finger is a stack of 2 stages of 8 um, read from the table of one finger 16 um long. The delays are predicted at every section, 0 and 85 C, both ends of VDDH and VDDL 0.5 V.

| limiter fingers | pull-down fingers | rise (ns) | at | fall (ns) | at |
| --- | --- | --- | --- | --- | --- |
| 1 | 5 | 9.2 | fs 0 0.5 1.98 | 14.5 | ss 0 0.5 1.98 |

The record takes the option of 1, the weakest that meets 40 ns.

The output inverter takes 1 PMOS and 1 NMOS fingers, the fewest whose own edges into 20 fF stay within 10 % of the delay limit. The falling edge's own part starts once left has passed the output inverter's switching level and ended its charge sharing.

## Input stage

The input inverter's PMOS takes 4 fingers, the fewest whose edge on abar stays within 15 % of the delay limit. The input NMOS then takes 9 fingers, the fewest that hold abar within 10 % of VDDL above VSS with the input high, against the PMOS's leakage, at every section at 85 C and both ends of VDDL (DR15). Each device is taken k sigma the wrong way, and the NMOS's body at 0.3 V, the body-bias step below the p-well's level at 85 C. The two devices are sized in turn until neither changes.

| input held | abar's distance from its rail | bound | at |
| --- | --- | --- | --- |
| high | 9.8 % of VDDL | 10 % | fs 85 0.45 |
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
