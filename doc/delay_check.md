# Delay check of the shifter cell

Written by drainshift check from the sized record and its drawn layout. Do not edit; run make to renew it.
The predictions use td = VDDH x C / (2 x ID) on each node of the path, with C from the device tables and no wiring. The simulations run the schematic netlist in the project's benches.

## Delay

A ratio is the simulated delay over the predicted one. The check fails when a ratio leaves 0.4 to 2.0, or at fs, 0 C and VDDH 1.98 V, where the sizer sets the pull-down, when it leaves 0.75 to 1.33.

| section | temperature (C) | VDDH (V) | edge | predicted (ns) | simulated (ns) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.62 | tplh | 1.40 | 2.10 | 1.505 |
| tt | 27 | 1.62 | tphl | 27.52 | 22.66 | 0.823 |
| tt | 27 | 1.98 | tplh | 1.40 | 2.00 | 1.431 |
| tt | 27 | 1.98 | tphl | 15.68 | 10.37 | 0.661 |
| ss | 0 | 1.62 | tplh | 5.07 | 8.45 | 1.666 |
| ss | 0 | 1.62 | tphl | 37.96 | 44.18 | 1.164 |
| ss | 0 | 1.98 | tplh | 5.82 | 8.64 | 1.484 |
| ss | 0 | 1.98 | tphl | 23.25 | 28.98 | 1.247 |
| ff | 85 | 1.62 | tplh | 0.77 | 0.86 | 1.124 |
| ff | 85 | 1.62 | tphl | 21.38 | 14.18 | 0.663 |
| ff | 85 | 1.98 | tplh | 0.75 | 0.85 | 1.130 |
| ff | 85 | 1.98 | tphl | 13.07 | 5.72 | 0.437 |
| sf | 0 | 1.62 | tplh | 0.91 | 1.16 | 1.277 |
| sf | 0 | 1.62 | tphl | 31.21 | 30.81 | 0.987 |
| sf | 0 | 1.98 | tplh | 0.86 | 1.08 | 1.264 |
| sf | 0 | 1.98 | tphl | 17.76 | 20.51 | 1.155 |
| fs | 0 | 1.62 | tplh | 9.15 | 11.09 | 1.212 |
| fs | 0 | 1.62 | tphl | 33.56 | 33.42 | 0.996 |
| fs | 0 | 1.98 | tplh | 12.37 | 13.13 | 1.062 |
| fs | 0 | 1.98 | tphl | 25.14 | 21.12 | 0.840 |

## Energy

The prediction adds each node's charge from its rail, the pull-downs' fight with their stacks, the output inverter's crowbar while left rises, and the leakage of the held states and the p-well over one window. The energy bench simulates one input rise and fall at tt, VDDH 1.8 V.

| temperature (C) | charge (fJ) | fight (fJ) | crowbar (fJ) | leakage (fJ) | predicted (fJ) | simulated (fJ) | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 157.6 | 3.4 | 43.9 | 0.2 | 205.1 | 472.4 | 2.303 |
| 27 | 158.1 | 2.4 | 83.9 | 1.1 | 245.5 | 549.5 | 2.239 |
| 85 | 159.0 | 1.5 | 221.6 | 13.6 | 395.8 | 809.3 | 2.045 |

## Tap rings

The tap-ring rule judged 35 forward-biased NMOS in build/shifter/shifter.mag. Each lies in deep n-well, inside a closed p-tap ring in the deep n-well, a closed n-tap ring and a closed n-well ring.
