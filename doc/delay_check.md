# Delay check of the shifter cell

Written by drainshift check from the sized record and its drawn layout. Do not edit; run make to renew it.
The predictions use td = VDDH x C / (2 x ID) on each node of the path, with C from the device tables and no wiring. The simulations run the schematic netlist in the project's benches.

## Delay

A ratio is the simulated delay over the predicted one. The check fails when a ratio leaves 0.4 to 2.2, or when the rising edge leaves 0.75 to 1.4 at fs, 0 C and VDDH 1.98 V, where the sizer sets the pull-down against its stack.

| section | temperature (C) | VDDH (V) | edge | predicted (ns) | simulated (ns) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.62 | tplh | 1.88 | 2.21 | 1.176 |
| tt | 27 | 1.62 | tphl | 2.98 | 5.85 | 1.962 |
| tt | 27 | 1.98 | tplh | 2.07 | 2.66 | 1.287 |
| tt | 27 | 1.98 | tphl | 3.22 | 4.61 | 1.432 |
| ss | 0 | 1.62 | tplh | 3.58 | 4.88 | 1.363 |
| ss | 0 | 1.62 | tphl | 9.84 | 14.66 | 1.490 |
| ss | 0 | 1.98 | tplh | 4.44 | 6.70 | 1.508 |
| ss | 0 | 1.98 | tphl | 10.75 | 14.11 | 1.312 |
| ff | 85 | 1.62 | tplh | 1.19 | 1.27 | 1.070 |
| ff | 85 | 1.62 | tphl | 1.56 | 3.11 | 1.995 |
| ff | 85 | 1.98 | tplh | 1.24 | 1.41 | 1.138 |
| ff | 85 | 1.98 | tphl | 1.68 | 2.21 | 1.319 |
| sf | 0 | 1.62 | tplh | 1.66 | 1.72 | 1.037 |
| sf | 0 | 1.62 | tphl | 11.18 | 16.27 | 1.456 |
| sf | 0 | 1.98 | tplh | 1.63 | 1.84 | 1.126 |
| sf | 0 | 1.98 | tphl | 11.63 | 15.84 | 1.362 |
| fs | 0 | 1.62 | tplh | 4.32 | 5.92 | 1.372 |
| fs | 0 | 1.62 | tphl | 4.80 | 9.80 | 2.041 |
| fs | 0 | 1.98 | tplh | 6.12 | 8.14 | 1.331 |
| fs | 0 | 1.98 | tphl | 6.54 | 9.81 | 1.500 |

## Energy

The prediction adds each node's charge from its rail, the pull-downs' fight with their stacks, the output inverter's crowbar while left rises, and the leakage of the held states and the p-well over one window. The energy bench simulates one input rise and fall at tt, VDDH 1.8 V. The output stage's share is the energy that the channel of MO1 draws from VDDH in the same window, as a share of the bench's figure (DR13).

| temperature (C) | charge (fJ) | fight (fJ) | crowbar (fJ) | leakage (fJ) | predicted (fJ) | simulated (fJ) | ratio | output stage (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 94.4 | 4.4 | 4.3 | 0.0 | 103.1 | 152.4 | 1.478 | 70.8 | 46 % |
| 27 | 94.5 | 3.4 | 8.4 | 0.2 | 106.4 | 153.2 | 1.439 | 72.9 | 48 % |
| 85 | 94.7 | 2.3 | 23.4 | 8.1 | 128.5 | 174.8 | 1.360 | 80.7 | 46 % |

## Tap rings

The tap-ring rule judged 19 forward-biased NMOS in build/shifter/shifter.mag. Each lies in deep n-well, inside a closed p-tap ring in the deep n-well, a closed n-tap ring and a closed n-well ring.
