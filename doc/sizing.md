# Sizing of the shifter cell

Written by drainshift size from the target shifter.tcl. Do not edit; run make to renew it.
The figures come from the ID tables, the Pelgrom fit and the p-well runs of the same make.

## Drive ratio

The pull-down drives 45.1 nA/um at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V and VBB 0.4 V, against the 18.8 nA/um that its own drain capacitance needs for 40 ns. The ratio is 2.40, and a ratio below 1 stops the sizer (DR5).

Of the body-bias steps 0, 0.1, 0.2, 0.3, 0.4 V, the sizer accepts 0.3, 0.4 V for these targets.

## Conversion

The pull-down is sized at 0 C, VDDL 0.45 V and VDDH 1.98 V with k = 3.6. The trip level is the highest level of the pulled-down node at which the opposite load flips its node through half of VDDH within half a 200 ns bit. The threshold level is VDDH less the load's constant-current threshold.

| section | threshold level (V) | trip level (V) | stack at trip (nA) | fingers, k = 0 | fingers, k = 3.6 |
| --- | --- | --- | --- | --- | --- |
| tt | 1.182 | 1.457 | 846.0 | 2 | 4 |
| ss | 1.129 | 1.275 | 861.9 | 9 | 13 |
| ff | 1.239 | 1.597 | 764.8 | 1 | 2 |
| sf | 1.076 | 1.391 | 830.0 | 1 | 2 |
| fs | 1.287 | 1.433 | 930.9 | 12 | 17 |

The pull-down takes 17 fingers, set by fs. Its threshold sigma is 3.29 mV at 2.55 um2, so k = 3.6 allows 11.9 mV of mismatch (DR8). Without that margin its current at the trip level is 1.35 times the stack's.
Without the margin the criterion predicts failure at ss up to 8 fingers, which is the width of the planted fault pulldown_predicted_fail.

## Limiter

Each option puts more drawn limiter fingers in parallel, and the pull-down is sized again for it. The delays are predicted at every section, 0 and 85 C, both ends of VDDH and VDDL 0.5 V.

| limiter fingers | pull-down fingers | rise (ns) | at | fall (ns) | at |
| --- | --- | --- | --- | --- | --- |
| 1 | 17 | 12.4 | fs 0 0.5 1.98 | 38.0 | ss 0 0.5 1.62 |

The record takes the option of 1, the weakest that meets 40 ns.

The input inverter's PMOS takes 4 fingers, and the output inverter 1 PMOS and 1 NMOS fingers. Each is the fewest whose edge stays within 10 % of the delay limit, the output's into 20 fF.

## Body-bias resistor

RBB is sized at tt 85 C. It takes the fewest segments that hold the body-bias leakage over one window within 2.5 % of the energy limit. With 5 segments the p-well sits at 0.330 V and draws 109.1 nA, 8.73 fJ per window (DR2).

| temperature (C) | p-well (V) | body current (nA) |
| --- | --- | --- |
| 0 | 0.3995 | 0.82 |
| 27 | 0.3945 | 8.50 |
| 85 | 0.3297 | 109.11 |

## Sizes

| device | kind | W (um) | L (um) | fingers |
| --- | --- | --- | --- | --- |
| MI1 | pfet_01v8_lvt | 1 | 0.35 | 4 |
| MI2 | nfet_01v8_lvt | 1 | 0.15 | 1 |
| MN1 | nfet_01v8_lvt | 1 | 0.15 | 17 |
| MN2 | nfet_01v8_lvt | 1 | 0.15 | 17 |
| MP1 | pfet_01v8 | 1 | 0.15 | 1 |
| MP2 | pfet_01v8 | 1 | 0.15 | 1 |
| MP3 | pfet_01v8 | 0.42 | 16 | 1 |
| MP4 | pfet_01v8 | 0.42 | 16 | 1 |
| MO1 | pfet_01v8 | 1 | 0.15 | 1 |
| MO2 | nfet_01v8 | 1 | 0.15 | 1 |
| RBB | res_xhigh_po_0p35 | 0.35 | 17.5 | 5 segments |
